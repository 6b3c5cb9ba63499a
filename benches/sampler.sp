* sampler driven by its switch driver: switch resistance, break-before-make, decode

* avdd ramps up inside the first slot, so the run starts from a plain operating point
vavdd avdd 0 pwl(0 0 1u {vdd})
vavdd_ron avdd_ron 0 {vdd}

* inputs: vcm and refp through 1 kOhm, inp through the 100 kOhm thermopile at Vx = 30 mV
vcm_src vcm_src 0 1.2
rcm vcm_src vcm 1k
vref_src refp_src vcm 50m
rref refp_src refp 1k
vx_src inp_src vcm 30m
rtp inp_src inp 100k

* integrator input taken as an ideal virtual ground
vvg vg 0 1.2

* hv logic, one 20 us slot per decode state, 2 ns edges through 1 kOhm
vrst_n rst_n_src 0 pwl(0 0 20u 0 20.002u {vdd} 280u {vdd} 280.002u 0 300u 0 300.002u {vdd})
vbias_ok bias_ok_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd} 320u {vdd} 320.002u 0)
vsel_ref sel_ref_src 0 pwl(0 0 140u 0 140.002u {vdd} 240u {vdd} 240.002u 0 300u 0 300.002u {vdd})
vsel_x sel_x_src 0 pwl(0 {vdd} 40u {vdd} 40.002u 0 80u 0 80.002u {vdd} 140u {vdd} 140.002u 0 200u 0 200.002u {vdd} 300u {vdd} 300.002u 0)
vosc osc_src 0 pwl(0 {vdd} 40u {vdd} 40.002u 0 60u 0 60.002u {vdd} 80u {vdd} 80.002u 0 100u 0 100.002u {vdd} 120u {vdd} 120.002u 0 160u 0 160.002u {vdd} 180u {vdd} 180.002u 0 220u 0 220.002u {vdd} 240u {vdd} 240.002u 0 260u 0 260.002u {vdd})
rrst_n rst_n_src rst_n 1k
rbias_ok bias_ok_src bias_ok 1k
rsel_ref sel_ref_src sel_ref 1k
rsel_x sel_x_src sel_x 1k
rosc osc_src osc_hv 1k

* driver and sampler under test
xdrv avdd 0 osc_hv sel_ref sel_x rst_n bias_ok s_in s_in_b s_ref s_ref_b s_cm s_cm_b rst rst_b switch_driver
xs avdd 0 inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler

* two static copies for the switch resistance: inp with vcm closed, refp with vcm closed
vsweep sweep 0 1.2
vron_in ron_in sweep 5m
vron_cm1 ron_cm1 sweep -5m
vron_ref ron_ref sweep 5m
vron_cm2 ron_cm2 sweep -5m
vvg_ron vg_ron 0 1.2
xron1 avdd_ron 0 ron_in ron_ref1 ron_cm1 vg_ron avdd_ron 0 0 avdd_ron avdd_ron 0 sampler
xron2 avdd_ron 0 ron_in2 ron_ref ron_cm2 vg_ron 0 avdd_ron avdd_ron 0 avdd_ron 0 sampler
rron_ref1 ron_ref1 sweep 1meg
rron_in2 ron_in2 sweep 1meg

.control
save v(ron_in) v(ron_ref) v(ron_cm1) v(ron_cm2) v(xron1.plate) v(xron2.plate) i(vron_in) i(vron_ref) i(vron_cm1) i(vron_cm2) v(avdd) v(vcm) v(refp) v(inp_src) v(s_in) v(s_in_b) v(s_ref) v(s_ref_b) v(s_cm) v(s_cm_b) v(rst) v(rst_b) v(xs.plate)

tran 20n 340u 0 100n
let vdd_v = v(avdd)[length(v(avdd)) - 1]
let lo = 0.1*vdd_v
let hi = 0.9*vdd_v

* break-before-make: last gate of the opening switch past 10 % of its swing
* to the first gate of the closing switch leaving it
set open_n = ( s_cm s_in s_cm s_ref )
set open_p = ( s_cm_b s_in_b s_cm_b s_ref_b )
set close_n = ( s_in s_cm s_ref s_cm )
set close_p = ( s_in_b s_cm_b s_ref_b s_cm_b )
compose t_edge values 100u 120u 160u 180u
let gap_min = 1
let k = 1
while k <= 4
  set on = $open_n[$&k]
  set op = $open_p[$&k]
  set cn = $close_n[$&k]
  set cp = $close_p[$&k]
  let t_from = t_edge[k-1] - 0.1u
  let t_open_n = -1
  let t_open_p = -1
  let t_close_n = -1
  let t_close_p = -1
  meas tran t_open_n when v($on)=$&lo fall=1 td=$&t_from
  meas tran t_open_p when v($op)=$&hi rise=1 td=$&t_from
  meas tran t_close_n when v($cn)=$&lo rise=1 td=$&t_from
  meas tran t_close_p when v($cp)=$&hi fall=1 td=$&t_from
  if t_open_n < 0 | t_open_p < 0 | t_close_n < 0 | t_close_p < 0
    echo "error: edge $&k from $on to $cn not found"
    quit 1
  end
  let t_open = t_open_n
  if t_open_p > t_open
    let t_open = t_open_p
  end
  let t_close = t_close_n
  if t_close_p < t_close
    let t_close = t_close_p
  end
  let gap = t_close - t_open
  if k = 1
    let t_in_closed = t_close
  end
  if gap < gap_min
    let gap_min = gap
  end
  let k = k + 1
end
let bbm_ns = gap_min*1e9

* no two switches conducting once avdd is up, counting a switch as closed
* until both of its gates are within 10 % of the off rail
let powered = time gt 2u
let on_in = (v(s_in) gt lo) | (v(s_in_b) lt hi)
let on_ref = (v(s_ref) gt lo) | (v(s_ref_b) lt hi)
let on_cm = (v(s_cm) gt lo) | (v(s_cm_b) lt hi)
let overlaps = vecmax((on_in + on_ref + on_cm)*powered) - 1
let failures = 0
if overlaps > 0
  echo "fail: two switches closed at once"
  let failures = failures + 1
end
set bbm_ns = "$&bbm_ns"

* plate time constant through the thermopile, and the error left after a 36 us half period
let v_start = -1
let v_final = -1
meas tran v_start find v(xs.plate) at=99u
meas tran v_final find v(inp_src) at=119u
if v_start < 0 | v_final < 0
  echo "error: plate or thermopile voltage not found"
  quit 1
end
let v_tau = v_start + 0.632*(v_final - v_start)
let t_tau = -1
meas tran t_tau when v(xs.plate)=$&v_tau rise=1 td=100u
if t_tau < 0
  echo "error: plate never settled towards inp"
  quit 1
end
let tau = t_tau - t_in_closed
let tau_us = tau*1e6
let settle_ppm = 1e6*exp(-36u/tau)
set tau_us = "$&tau_us"
set settle_ppm = "$&settle_ppm"
set failures = "$&failures"

* decode at the end of every slot: 0 vcm, 1 inp, 2 refp, and the reset outputs
linearize v(avdd) v(vcm) v(refp) v(inp_src) v(s_in) v(s_in_b) v(s_ref) v(s_ref_b) v(s_cm) v(s_cm_b) v(rst) v(rst_b) v(xs.plate)
let lo = 0.1*v(avdd)[length(v(avdd)) - 1]
let hi = 0.9*v(avdd)[length(v(avdd)) - 1]
let failures = $failures
compose expect values 0 0 0 0 0 1 0 0 2 0 0 0 0 1 0 2 0
compose expect_rst values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1
let k = 0
while k < 17
  let i = ((k + 1)*20u - 1u)/20n
  let want = expect[k]
  let closed_in = (v(s_in)[i] gt hi) & (v(s_in_b)[i] lt lo)
  let closed_ref = (v(s_ref)[i] gt hi) & (v(s_ref_b)[i] lt lo)
  let closed_cm = (v(s_cm)[i] gt hi) & (v(s_cm_b)[i] lt lo)
  let open_in = (v(s_in)[i] lt lo) & (v(s_in_b)[i] gt hi)
  let open_ref = (v(s_ref)[i] lt lo) & (v(s_ref_b)[i] gt hi)
  let open_cm = (v(s_cm)[i] lt lo) & (v(s_cm_b)[i] gt hi)
  let good = 0
  let v_want = v(vcm)[i]
  if want = 0
    let good = closed_cm & open_in & open_ref
  end
  if want = 1
    let good = closed_in & open_ref & open_cm
    let v_want = v(inp_src)[i]
  end
  if want = 2
    let good = closed_ref & open_in & open_cm
    let v_want = v(refp)[i]
  end
  let rst_good = (v(rst)[i] gt hi) & (v(rst_b)[i] lt lo)
  if expect_rst[k] = 0
    let rst_good = (v(rst)[i] lt lo) & (v(rst_b)[i] gt hi)
  end
  if good = 0 | rst_good = 0
    echo "fail: wrong switch or reset state in slot $&k"
    let failures = failures + 1
  end
  if abs(v(xs.plate)[i] - v_want) > 100u
    echo "fail: plate not on its input in slot $&k"
    let failures = failures + 1
  end
  let k = k + 1
end

set failures = "$&failures"

* switch resistance over the signal range
dc vsweep 1.15 1.30 0.005
let r_in = (v(ron_in) - v(xron1.plate))/abs(i(vron_in))
let r_cm1 = (v(xron1.plate) - v(ron_cm1))/abs(i(vron_cm1))
let r_ref = (v(ron_ref) - v(xron2.plate))/abs(i(vron_ref))
let r_cm2 = (v(xron2.plate) - v(ron_cm2))/abs(i(vron_cm2))
let ron_worst = vecmax(r_in)
if vecmax(r_cm1) > ron_worst
  let ron_worst = vecmax(r_cm1)
end
if vecmax(r_ref) > ron_worst
  let ron_worst = vecmax(r_ref)
end
if vecmax(r_cm2) > ron_worst
  let ron_worst = vecmax(r_cm2)
end
let ron_best = vecmin(r_in)
if ron_best <= 0 | ron_worst > 1e6
  echo "error: a switch did not close in the resistance sweep"
  quit 1
end
let ron_kohm = ron_worst/1000

echo "ron_kohm = $&ron_kohm"
echo "bbm_ns = $bbm_ns"
echo "decode_failures = $failures"
echo "tau_us = $tau_us"
echo "settle_ppm = $settle_ppm"
.endc
.end
