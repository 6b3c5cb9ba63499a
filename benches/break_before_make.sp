* switch driver with its sampler: break-before-make at the four switch handovers
.include $ROOT/spice/sampler.sp

* avdd ramps up inside the first slot, so the run starts from a plain operating point
vavdd avdd 0 pwl(0 0 1u {vdd})

* sampler inputs: vcm and refp through 1 kOhm, inp through the 100 kOhm thermopile at Vx = 30 mV
vcm_src vcm_src 0 1.2
rcm vcm_src vcm 1k
vref_src refp_src vcm 50m
rref refp_src refp 1k
vx_src inp_src vcm 30m
rtp inp_src inp 100k
vvg vg 0 1.2

* hv logic as in the sampler bench, 2 ns edges through 1 kOhm
* The handovers are vcm to inp at 100 us, inp to vcm at 120 us, vcm to refp at 160 us and refp to
* vcm at 180 us.
vrst_n rst_n_src 0 pwl(0 0 20u 0 20.002u {vdd})
vbias_ok bias_ok_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})
vsel_ref sel_ref_src 0 pwl(0 0 140u 0 140.002u {vdd})
vsel_x sel_x_src 0 pwl(0 {vdd} 40u {vdd} 40.002u 0 80u 0 80.002u {vdd} 140u {vdd} 140.002u 0)
vosc osc_src 0 pwl(0 {vdd} 40u {vdd} 40.002u 0 60u 0 60.002u {vdd} 80u {vdd} 80.002u 0 100u 0 100.002u {vdd}
+ 120u {vdd} 120.002u 0 160u 0 160.002u {vdd} 180u {vdd} 180.002u 0)
rrst_n rst_n_src rst_n 1k
rbias_ok bias_ok_src bias_ok 1k
rsel_ref sel_ref_src sel_ref 1k
rsel_x sel_x_src sel_x 1k
rosc osc_src osc_hv 1k

xdrv avdd 0 osc_hv sel_ref sel_x rst_n bias_ok s_in s_in_b s_ref s_ref_b s_cm s_cm_b rst rst_b switch_driver
xs avdd 0 inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler

.control
save v(avdd) v(s_in) v(s_in_b) v(s_ref) v(s_ref_b) v(s_cm) v(s_cm_b)
tran 20n 200u 0 100n
let vdd_v = v(avdd)[length(v(avdd)) - 1]
let lo = 0.1*vdd_v
let hi = 0.9*vdd_v

* gap from the last gate of the opening switch past 10 % of its swing to the first gate of the
* closing switch leaving its rail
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
  if gap < gap_min
    let gap_min = gap
  end
  let k = k + 1
end
let bbm_ns = gap_min*1e9
echo "bbm_ns = $&bbm_ns"
.endc
.end
