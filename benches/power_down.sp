Readout power-down: pd raised while the readout runs, and dvdd lost while it runs
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/readout.sp

* Two copies of the readout run the offset phase. pd rises on the first at 300 us, and the second
* loses dvdd over 10 us from 300 us. Each copy has its own avdd, and iref comes from ground, so
* each avdd current is that copy's own.
.param t_stop=300u

* supplies
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vavdd_l avdd_l 0 pwl(0 0 10u {vdd})
vdvdd_l dvdd_l 0 pwl(0 0 10u {dvdd} {t_stop} {dvdd} {t_stop+10u} 0)

* iref, still flowing in power-down
iiref 0 iref pwl(0 0 10u 1u)
riref iref 0 100meg
ciref iref 0 1p
iiref_l 0 iref_l pwl(0 0 10u 1u)
riref_l iref_l 0 100meg
ciref_l iref_l 0 1p

* vcm, reference and a shorted thermopile, with a meter on each pin
vcm_src vcm_src 0 pwl(0 0 10u 1.2)
vfs refp_src vcm_src 50m
rcm vcm_src vcm_m 1k
vcm_meter vcm_m vcm 0
rref refp_src refp_m 1k
vref_meter refp_m refp 0
rtp vcm_src inp_m 100k
vinp_meter inp_m inp 0
rcm_l vcm_src vcm_ml 1k
vcm_meter_l vcm_ml vcm_l 0
rref_l refp_src refp_ml 1k
vref_meter_l refp_ml refp_l 0
rtp_l vcm_src inp_ml 100k
vinp_meter_l inp_ml inp_l 0

* logic: offset phase, reset released with dvdd, pd on the first copy
vpd pd_src 0 pwl(0 0 {t_stop} 0 {t_stop+2n} {dvdd})
rpd pd_src pd 1k
rrst dvdd rst_n 1k
rsel_ref sel_ref 0 1k
rsel_x sel_x 0 1k
cosc osc 0 10f
rpd_l pd_l 0 1k
rrst_l dvdd_l rst_n_l 1k
rsel_ref_l sel_ref_l 0 1k
rsel_x_l sel_x_l 0 1k
cosc_l osc_l 0 10f

xdut avdd 0 dvdd iref vcm inp refp sel_ref sel_x rst_n pd osc readout
xlost avdd_l 0 dvdd_l iref_l vcm_l inp_l refp_l sel_ref_l sel_x_l rst_n_l pd_l osc_l readout

.control
save osc osc_l xdut.osc_hv xlost.osc_hv avdd dvdd vavdd#branch vavdd_l#branch iref iref_l vcm vcm_l
+ vcm_meter#branch vref_meter#branch vinp_meter#branch vcm_meter_l#branch vref_meter_l#branch vinp_meter_l#branch
+ xdut.bias_ok xdut.rst xdut.vint xdut.vg xdut.xsampler.plate
+ xlost.bias_ok xlost.rst xlost.vint xlost.vg xlost.xsampler.plate
tran 0.2u 400u

let vdd_v = -1
let dvdd_v = -1
meas tran vdd_v find v(avdd) at=100u
meas tran dvdd_v find v(dvdd) at=100u
if vdd_v < 0 | dvdd_v < 0
  echo "error: supplies not found"
  quit 1
end

* both copies ran before the stop
let t_stop = 300u
let half = dvdd_v/2
let first_rise = -1
let first_rise_l = -1
meas tran first_rise when v(osc)=$&half rise=1
meas tran first_rise_l when v(osc_l)=$&half rise=1
if first_rise < 0 | first_rise > t_stop | first_rise_l < 0 | first_rise_l > t_stop
  echo "error: a readout did not oscillate before the stop"
  quit 1
end

* avdd current over each half of the last 50 us, the larger
* Floating nodes still creep to their rails there, so the current falls slowly and the earlier half
* reads a little high.
let early = 1
let late = 1
meas tran early avg i(vavdd) from=350u to=375u
meas tran late avg i(vavdd) from=375u to=400u
if early >= 1 | late >= 1
  echo "error: no avdd current found"
  quit 1
end
let avdd_na = max(abs(early), abs(late))*1e9
let early = 1
let late = 1
meas tran early avg i(vavdd_l) from=350u to=375u
meas tran late avg i(vavdd_l) from=375u to=400u
if early >= 1 | late >= 1
  echo "error: no avdd current found after the loss of dvdd"
  quit 1
end
let dvdd_loss_na = max(abs(early), abs(late))*1e9

* power-down states at the end: osc_hv low, bias_ok low, reset high, Cint shorted, plate on vcm and
* iref clamped, and osc low where dvdd is still up
let failures = 0
set copies = ( xdut xlost )
set oscs = ( xdut.osc_hv xlost.osc_hv )
set oks = ( xdut.bias_ok xlost.bias_ok )
set rsts = ( xdut.rst xlost.rst )
set vints = ( xdut.vint xlost.vint )
set vgs = ( xdut.vg xlost.vg )
set plates = ( xdut.xsampler.plate xlost.xsampler.plate )
set vcms = ( vcm vcm_l )
set irefs = ( iref iref_l )
let k = 1
while k <= 2
  set copy = $copies[$&k]
  set osc_node = $oscs[$&k]
  set ok_node = $oks[$&k]
  set rst_node = $rsts[$&k]
  set vint_node = $vints[$&k]
  set vg_node = $vgs[$&k]
  set plate_node = $plates[$&k]
  set vcm_node = $vcms[$&k]
  set iref_node = $irefs[$&k]
  let osc_v = -1
  let ok_v = -1
  let rst_v = -1
  let vint_v = -1
  let vg_v = -1
  let plate_v = -1
  let vcm_v = -1
  let iref_v = -1
  meas tran osc_v find v($osc_node) at=400u
  meas tran ok_v find v($ok_node) at=400u
  meas tran rst_v find v($rst_node) at=400u
  meas tran vint_v find v($vint_node) at=400u
  meas tran vg_v find v($vg_node) at=400u
  meas tran plate_v find v($plate_node) at=400u
  meas tran vcm_v find v($vcm_node) at=400u
  meas tran iref_v find v($iref_node) at=400u
  if osc_v < -0.5 | ok_v < -0.5 | rst_v < 0 | vint_v < 0 | vg_v < 0 | plate_v < 0 | vcm_v < 0 | iref_v < -0.5
    echo "error: $copy states not found"
    quit 1
  end
  let short_err = abs(vint_v - vg_v)
  let plate_err = abs(plate_v - vcm_v)
  if osc_v > 0.1*vdd_v
    echo "fail: $copy osc_hv is not low"
    let failures = failures + 1
  end
  if ok_v > 0.1*vdd_v
    echo "fail: $copy bias_ok is not low"
    let failures = failures + 1
  end
  if rst_v < 0.9*vdd_v
    echo "fail: $copy integrator reset is not high"
    let failures = failures + 1
  end
  if short_err > 10m
    echo "fail: $copy Cint is not shorted"
    let failures = failures + 1
  end
  if plate_err > 10m
    echo "fail: $copy plate is not on vcm"
    let failures = failures + 1
  end
  if iref_v > 50m
    echo "fail: $copy iref is not clamped"
    let failures = failures + 1
  end
  let k = k + 1
end
let osc_v = -1
meas tran osc_v find v(osc) at=400u
if osc_v > 0.1*dvdd_v | osc_v < -0.1*dvdd_v
  echo "fail: xdut osc is not low"
  let failures = failures + 1
end

* input pins, the largest current into inp, refp or vcm of either copy
let input_worst = 0
foreach meter vcm_meter vref_meter vinp_meter vcm_meter_l vref_meter_l vinp_meter_l
  let pin = 1
  meas tran pin avg i($meter) from=375u to=400u
  if pin >= 1
    echo "error: no current found in $meter"
    quit 1
  end
  if abs(pin) > input_worst
    let input_worst = abs(pin)
  end
end
let input_na = input_worst*1e9

echo "avdd_na = $&avdd_na"
echo "dvdd_loss_na = $&dvdd_loss_na"
echo "state_failures = $&failures"
echo "input_na = $&input_na"
.endc
.end
