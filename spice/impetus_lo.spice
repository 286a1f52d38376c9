* ------------------------------------------------------------------------------
* impetus_lo.spice  Analog top of impetus-lo with code drivers
* ------------------------------------------------------------------------------

* The calibration logic lo_cal sits outside this subcircuit, so benches can run
* it as RTL (d_cosim) or as kit cells. Its code[3:0] and hold outputs enter here.

.subckt impetus_lo vdd vddd vss en iref vtune hold code3 code2 code1 code0
+ lo_p lo_n div8

* ------------------------------------------------------------------------------
* Bias and tank
* ------------------------------------------------------------------------------
xbias  iref en enb nbias ib_buf ib_div ib_c2c vdd vss        tail_bias
xfilt  nbias ngate iref en enb hold vdd vss                  tail_filter
xind   tank_p tank_n                                         ind_tank
xcore  tank_p tank_n nbias ngate iref cmb cmb en vdd vss     vco_core
xbank  tank_p tank_n b0 b1 b2 b3 b0n b1n b2n b3n vss         cap_bank
xvar   tank_p tank_n vctrl hold en vdd vss                        varactor
xhold  vtune hold en enb vctrl vdd vss                       tune_hold

* ------------------------------------------------------------------------------
* LO path and divider
* ------------------------------------------------------------------------------
xbuf   tank_p tank_n lo_p lo_n ib_buf en enb vdd vss         lo_buffer
xdcml  lo_p lo_n div2_p div2_n ib_div en enb vdd vss         div_cml
xc2c   div2_p div2_n div2 ib_c2c en enb vdd vddd vss         cml2cmos
xtspc1 div2 div4 en enb vddd vss                             div_tspc
xtspc2 div4 div8 en enb vddd vss                             div_tspc

* ------------------------------------------------------------------------------
* Bank code drivers
* ------------------------------------------------------------------------------
* buf_4 on the switch gates (MSB gate about 0.4 pF), inv_2 on the rppd bias
xdrv0  b0  code0 vddd vss  sg13g2_buf_4
xdrv1  b1  code1 vddd vss  sg13g2_buf_4
xdrv2  b2  code2 vddd vss  sg13g2_buf_4
xdrv3  b3  code3 vddd vss  sg13g2_buf_4
xdrn0  b0n code0 vddd vss  sg13g2_inv_2
xdrn1  b1n code1 vddd vss  sg13g2_inv_2
xdrn2  b2n code2 vddd vss  sg13g2_inv_2
xdrn3  b3n code3 vddd vss  sg13g2_inv_2

.ends impetus_lo
