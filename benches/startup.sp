Readout start-up from power-up, with iref late and with dvdd late, and its wake from power-down
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/readout.sp

.param t_iref=0 t_dvdd=0 pd_on=0 t_wake=100u

* supplies and bias
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 {t_dvdd} 0 {t_dvdd+10u} {dvdd})
iiref 0 iref pwl(0 0 {t_iref} 0 {t_iref+10u} 1u)
riref iref 0 100meg
ciref iref 0 1p

* copy of the iref waveform for the measurement, 1 V for 1 uA
viref_copy iref_copy 0 pwl(0 0 {t_iref} 0 {t_iref+10u} 1)

* vcm, reference and a shorted thermopile
vcm_src vcm_src 0 pwl(0 0 10u 1.2)
rcm vcm_src vcm 1k
vfs refp_src vcm_src 50m
rref refp_src refp 1k
rtp vcm_src inp 100k

* offset phase, released as soon as dvdd is up
* In the wake case pd is high from power-up and falls after 2 ms, long enough for the nodes that float
* in power-down (vg and vint with Cint shorted) to drift on their leakage.
rrst dvdd rst_n 1k
vpd pd_src 0 pwl(0 0 10u {pd_on*dvdd} {t_wake} {pd_on*dvdd} {t_wake+2n} 0)
rpd pd_src pd 1k
rsel_ref sel_ref 0 1k
rsel_x sel_x 0 1k
cosc osc 0 10f

xdut avdd 0 dvdd iref vcm inp refp sel_ref sel_x rst_n pd osc readout

.control
set wr_singlescale
set wr_vecnames
save osc avdd dvdd iref_copy pd xdut.vint

tran 0.2u 1.3m
let iref = v(iref_copy)
let vint = v(xdut.vint)
wrdata startup_together.txt osc avdd dvdd iref vint

alterparam t_iref=200u
reset
tran 0.2u 1.5m
let iref = v(iref_copy)
wrdata startup_iref_late.txt osc avdd dvdd iref

alterparam t_iref=0
alterparam t_dvdd=200u
reset
tran 0.2u 1.5m
let iref = v(iref_copy)
wrdata startup_dvdd_late.txt osc avdd dvdd iref

alterparam t_dvdd=0
alterparam pd_on=1
alterparam t_wake=2m
reset
tran 0.2u 3.3m
let iref = v(iref_copy)
let vint = v(xdut.vint)
wrdata startup_wake.txt osc avdd dvdd iref pd vint
.endc
.end
