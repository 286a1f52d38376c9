# ------------------------------------------------------------------------------
# current.py  Active and sleep supply current of the macro
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "python"))

from impetus_lo.wake import ROOT, hot_model_fix, spice, supply, wake_deck  # noqa: E402

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                         "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
LOGIC = os.path.join(ROOT, "build", "logic", "lo_cal_cells.spice")

T_EN = 10e-9
WINDOW = (70e-9, 120e-9)

def includes():
    for path in (KIT_CELLS, LOGIC):
        if not os.path.isfile(path):
            raise spice.SimulationError("missing %s (make rtl)" % path)
    return [".include %s" % KIT_CELLS,
            ".include %s/spice/impetus_lo.spice" % ROOT,
            ".include %s" % LOGIC]


def sleep_current():
    """Settled sleep with en low, iref off and ref_clk running."""
    # Only the ref_clk edges move in sleep, and they are breakpoints, so the
    # step may grow to 1 ns in between. KLU and the long step give the same
    # figure as the default solver at 50 ps to 0.2 %.
    deck = "\n".join(
        ["* sleep current", spice.corner_header(rf=False)] + includes()
        + [".include %s/benches/circuit/sleep.cir" % ROOT,
           ".option method=trap klu", ".control"]
        + hot_model_fix("xdut.xvar")
        + ["tran 20p 300n 0 1n",
           "meas tran sleep_vdd  avg i(vsup)  from=200n to=300n",
           "meas tran sleep_vddd avg i(vsupd) from=200n to=300n",
           "let sleep_ua = -(sleep_vdd + sleep_vddd)*1e6",
           'echo "sleep_ua = $&sleep_ua"', ".endc", ".end"])
    figures, _ = spice.run(deck, "sleep", expect=["sleep_ua"])
    return figures["sleep_ua"]


def analog_current():
    """Analog blocks and drivers while counting, lo_cal as RTL.

    Returns the supply current in mA and the divided-clock frequency.
    """
    start, stop = WINDOW
    half = supply() / 2
    control = [
        "meas tran active_vdd  avg i(vsup)  from=%g to=%g" % (start, stop),
        "meas tran active_vddd avg i(vsupd) from=%g to=%g" % (start, stop),
        "let analog_ma = -(active_vdd + active_vddd)*1e3",
        'echo "analog_ma = $&analog_ma"',
        "meas tran first_edge when v(div8)=%g rise=1 from=%g" % (half, start),
        "meas tran last_edge when v(div8)=%g rise=31 from=%g" % (half, start),
        "let div_hz = 30/(last_edge - first_edge)",
        'echo "div_hz = $&div_hz"',
    ]
    deck = wake_deck("whole macro counting", T_EN, stop,
                     ["i(vsup)", "i(vsupd)", "v(div8)"], control)
    deck = deck.replace(spice.corner_header(rf=False),
                        spice.corner_header(rf=False) + "\n.include %s\n" % KIT_CELLS, 1)
    figures, _ = spice.run(deck, "active", expect=["analog_ma", "div_hz"])
    return figures["analog_ma"], figures["div_hz"]


def logic_deck(title, div_hz, ref_source):
    """lo_cal alone as kit cells, with en at T_EN."""
    period = 1.0 / div_hz
    return (["* " + title, spice.corner_header(rf=False)] + includes()
            + ["vsupd vddd 0 {vddd}",
               ref_source,
               "rref  ref_s ref_clk 50",
               "ven   en_s 0 pwl(0 {vddd/2} 1n {vddd/2} 1.1n 0 %g 0 %g {vddd})"
               % (T_EN, T_EN + 100e-12),
               "ren   en_s en 100",
               "vdiv  div_s 0 pulse(0 {vddd} 0 30p 30p %g %g)"
               % (period / 2 - 30e-12, period),
               "rdiv  div_s div_clk 50",
               "xcal  ref_clk en div_clk code3 code2 code1 code0 hold done",
               "+     count8 count7 count6 count5 count4 count3 count2 count1 count0",
               "+     vddd 0 lo_cal_cells"]
            + ["c%s %s 0 10f" % (node, node) for node in
               ("code3", "code2", "code1", "code0", "hold", "done")])


def logic_current(div_hz):
    """lo_cal as kit cells while counting, at the analog run's clock."""
    start, stop = WINDOW
    # KLU at a 50 ps step gives the figure of the default solver at 10 ps to
    # 0.1 % in a third of the time (doc/notes/current-bench-runtime.md)
    deck = "\n".join(
        logic_deck("lo_cal current while counting", div_hz,
                   "vref  ref_s 0 pulse(0 {vddd} 3n 100p 100p 9.9n 20n)")
        + [".option klu", ".save i(vsupd)", ".control",
           "tran 10p %g 0 50p" % stop,
           "meas tran logic_vddd avg i(vsupd) from=%g to=%g" % (start, stop),
           "let logic_ma = -logic_vddd*1e3",
           'echo "logic_ma = $&logic_ma"', ".endc", ".end"])
    figures, _ = spice.run(deck, "logic", expect=["logic_ma"])
    return figures["logic_ma"]


def main():
    # The sleep row is judged at 85 C alone and the active row at 27 C alone,
    # so each run leaves out the other part
    if float(os.environ["SIGNOFF_TEMP"]) >= 50:
        print("sleep_ua = %.4f" % sleep_current())
        return

    analog, div_hz = analog_current()
    logic = logic_current(div_hz)
    print("active_analog_ma = %.3f" % analog)
    print("active_logic_ma = %.3f" % logic)
    print("div8_mhz = %.1f" % (div_hz / 1e6))
    print("active_ma = %.3f" % (analog + logic))


if __name__ == "__main__":
    main()
