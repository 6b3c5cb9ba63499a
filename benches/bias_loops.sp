Bias block: loop gain of the two pump reference follower loops and the iref cascode loop

* supply and iref, as the readout bench drives them
vavdd avdd 0 {vdd}
iiref 0 iref 1u
riref iref 0 100meg

xbias avdd 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias

* next stages: OTA, comparator and charge pump, with vg and vcm held
vvcm vcm 0 1.2
vrst rst 0 0
xota avdd 0 vcm vcm ota_out ib_ota ota
xcmp avdd 0 vcm vcm ib_cmp rst cmp comparator
xpump avdd 0 cmp rst vcm vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump

.control
set wr_singlescale
set wr_vecnames
op

* operating point: every reference branch carries its current and bias_ok is high
let top = v(avdd)
let ok = v(bias_ok)
if ok < 0.9*top
  echo "error: bias_ok is low at the operating point"
  quit 1
end
let gap_p = abs(v(vbp_pump) - v(xbias.vbp_ref))
let gap_n = abs(v(vbn_pump) - v(xbias.vbn_ref))
if gap_p > 2m | gap_n > 2m
  echo "error: a pump gate is more than 2 mV from its reference through the filter"
  quit 1
end
let vbp_pump_v = v(vbp_pump)
let vbn_pump_v = v(vbn_pump)
let filter_offset_mv = max(gap_p, gap_n)*1e3
echo "vbp_pump_v = $&vbp_pump_v"
echo "vbn_pump_v = $&vbn_pump_v"
echo "filter_offset_mv = $&filter_offset_mv"

* Middlebrook's double injection at each probe: vloop_X sits between the driving node and the
* gate it feeds, iloop_X injects into the gate side. benches/bias_loops.py puts the probes into the
* bias block and includes the models before this deck runs.
foreach probe p n c
  alter @v.xbias.vloop_{$probe}[acmag] = 1
  alter @i.xbias.iloop_{$probe}[acmag] = 0
  ac dec 20 10m 100meg
  set voltage_run = $curplot

  alter @v.xbias.vloop_{$probe}[acmag] = 0
  alter @i.xbias.iloop_{$probe}[acmag] = 1
  ac dec 20 10m 100meg
  let iy = i(v.xbias.vloop_{$probe})
  strcmp on_p $probe "p"
  strcmp on_n $probe "n"
  strcmp on_c $probe "c"
  if $on_p = 0
    let vy = {$voltage_run}.v(xbias.vbp_ref)
    let vx = {$voltage_run}.v(xbias.rp_gate)
  end
  if $on_n = 0
    let vy = {$voltage_run}.v(xbias.vbn_ref)
    let vx = {$voltage_run}.v(xbias.rn_gate)
  end
  if $on_c = 0
    let vy = {$voltage_run}.v(xbias.vcn)
    let vx = {$voltage_run}.v(xbias.inc_gate)
  end
  let tv = -vy/vx
  let ti = -iy/(iy + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_{$probe}.txt loop_re loop_im
  alter @i.xbias.iloop_{$probe}[acmag] = 0
end
.endc
.end
