Readout conversion of three inputs with the sequencer in d_cosim
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/readout.sp

.param tstop=8m

* supplies
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})

* vcm, the 50 mV reference and the thermopile
vcm_src vcm_src 0 pwl(0 0 10u 1.2)
rcm vcm_src vcm 1k
vfs refp_src vcm_src 50m
rref refp_src refp 1k
bemf emf vcm_src v = -2m + 27m*v(step0) + 52m*v(step1)
rtp emf inp 100k

* iref arrives 200 us after the supplies and the sequencer's release
iiref 0 iref pwl(0 0 200u 0 210u 1u)
riref iref 0 100meg
ciref iref 0 1p

* segment sequencer, with P = 1 on its five period bits
* Its reset falls at 0.5 us because a Verilog flop takes an asynchronous reset only on its edge.
vreset reset_n 0 pwl(0 {dvdd} 0.5u {dvdd} 0.6u 0 20u 0 20.1u {dvdd})
vp4 p4 0 0
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 {dvdd}
abr_in [osc reset_n p4 p3 p2 p1 p0] [osc_d reset_d p4_d p3_d p2_d p1_d p0_d] to_logic
* cycle_start feeds only the period counter, which is not in this deck
aseq [osc_d reset_d p4_d p3_d p2_d p1_d p0_d] [ref_d x_d rst_d start_d] sequencer
abr_out [ref_d x_d rst_d] [ref_a x_a rst_a] to_pins
rsel_ref ref_a sel_ref 1k
rsel_x x_a sel_x 1k
rrst rst_a rst_n 1k
cosc osc 0 10f
* Equal thresholds, so that the bridge never passes X, which Verilog would take as an extra edge
.model to_logic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
.model to_pins dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/segment_sequencer"]

* input steps after each signal group: a ripple counter on sel_x falling
ainv x_d x_n invert
aflop0 q0_n x_n NULL NULL q0 q0_n flop
aflop1 q1_n q0_n NULL NULL q1 q1_n flop
abr_step [q0 q1] [step0 step1] to_step
.model invert d_inverter
.model flop d_dff ic=0
.model to_step dac_bridge out_low=0 out_high=1 t_rise=1u t_fall=1u

* run length: a ripple counter of osc rises stops the run at the 19th, the last that three cycles
* of six one-period segments need
aflopc0 c0_n osc_d NULL NULL c0 c0_n flop
aflopc1 c1_n c0_n NULL NULL c1 c1_n flop
aflopc2 c2_n c1_n NULL NULL c2 c2_n flop
aflopc3 c3_n c2_n NULL NULL c3 c3_n flop
aflopc4 c4_n c3_n NULL NULL c4 c4_n flop
aflopc5 c5_n c4_n NULL NULL c5 c5_n flop
adone [c0 c1 c4] done_d count19
abr_done [done_d] [done] to_done
.model count19 d_and
.model to_done dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

xdut avdd 0 dvdd iref vcm inp refp sel_ref sel_x rst_n 0 osc readout

* The time step stays under the comparator's 0.6 us decision. Taken in one 1 us step, a decision
* left the transient without a solution at some corners.
.tran 0.2u {tstop}
.control
stop when v(done) > 0.5
save osc sel_ref sel_x rst_n dvdd emf vcm_src refp_src vavdd#branch xdut.xsampler.plate done
run
rusage totiter
rusage time
let vx = v(emf) - v(vcm_src)
let vref = v(refp_src) - v(vcm_src)
let iavdd = -i(vavdd)
set wr_singlescale
set wr_vecnames
let plate = v(xdut.xsampler.plate)
wrdata convert.txt osc sel_ref sel_x rst_n dvdd vx vref iavdd plate
.endc
.end
