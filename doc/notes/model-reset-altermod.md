# Model decks lose the svaricap fix after reset

## Failure

The first run of the agreement bench at the fast corner stopped with "0
resonances in the AC sweep": every AC vector of the model's tank was NaN
(scratch `signoff sim signoff/impetus_lo.toml agreement --corner fast`).

## Cause

The model's decks step the bank code with `alterparam` and `reset`. `reset`
reloads the devices, which drops the `altermod ... tlevc=1` that keeps the
svaricap's well diode finite when hot (doc/notes/svaricap-hot-model.md). The
deck had applied it once, before the first reset.

## Fix

python/impetus_lo/model/frequency.py applies the altermod after every reset.
The same run then gave 0.61 % agreement at fast.
