Model period check and plate settling: the whole readout from power-up, offset periods, then the signal at 50 mV
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator.sp
.include @ROOT@/spice/readout.sp

* supplies and iref together
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
iiref 0 iref pwl(0 0 10u 0 20u 1u)
riref iref 0 100meg
ciref iref 0 1p

* vcm, the 50 mV reference and the thermopile at 50 mV
vcm_src vcm_src 0 pwl(0 0 10u 1.2)
rcm vcm_src vcm 1k
vfs refp_src vcm_src 50m
rref refp_src refp 1k
vemf emf vcm_src 50m
rtp emf inp 100k

* logic inputs through 1 kOhm: reset released with dvdd, offset selected
vrst_n rst_src 0 pwl(0 0 10u {dvdd})
rrst rst_src rst_n 1k
vsel_ref ref_src 0 0
rsel_ref ref_src sel_ref 1k
rsel_x x_a sel_x 1k

* A ripple counter of osc falling edges raises sel_x after the @SWITCH_AT@th, while osc is low,
* and stops the run at the @STOP_AT@th.
abr_in [osc] [osc_d] to_logic
ainv osc_d osc_n invert
aflop0 q0_n osc_n NULL NULL q0 q0_n flop
aflop1 q1_n q0_n NULL NULL q1 q1_n flop
aflop2 q2_n q1_n NULL NULL q2 q2_n flop
aflop3 q3_n q2_n NULL NULL q3 q3_n flop
aswitch [@SWITCH_BITS@] switch_d count
ahold one_gate switch_d NULL NULL x_d x_n flop
aone one_gate one
astop [@STOP_BITS@] stop_d count
abr_out [x_d stop_d] [x_a stop_a] to_pins
cosc osc 0 10f
.model to_logic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
.model to_pins dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n
.model invert d_inverter
.model flop d_dff ic=0
.model count d_and
.model one d_pullup

xdut avdd 0 dvdd iref vcm inp refp sel_ref sel_x rst_n 0 osc readout

* The time step stays under the comparator's decision, as in the convert bench.
.tran 0.2u @TSTOP@
.control
stop when v(stop_a) > 0.5
save osc sel_x dvdd stop_a xdut.xsampler.plate xdut.vg xdut.vint xdut.s_in xdut.s_cm vcm_src
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata @DIR@/readout_osc.txt osc sel_x dvdd
let plate = v(xdut.xsampler.plate) - v(vcm_src)
let vg = v(xdut.vg) - v(vcm_src)
let vint = v(xdut.vint)
let s_in = v(xdut.s_in)
let s_cm = v(xdut.s_cm)
wrdata @DIR@/readout_plate.txt osc plate vg vint s_in s_cm dvdd
quit 0
.endc
.end
