* level shifters: power-up with dvdd absent, dvdd ramp, both edges of every shifter

* supplies: avdd first, dvdd absent until 10 us, then a slow ramp
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 10u 0 60u {dvdd})

* dvdd logic inputs, through 1 kOhm with 2 ns edges
vsel_ref sel_ref_src 0 pwl(0 0 70u 0 70.002u {dvdd} 72u {dvdd} 72.002u 0)
vsel_x sel_x_src 0 pwl(0 0 74u 0 74.002u {dvdd} 76u {dvdd} 76.002u 0)
vrst_n rst_n_src 0 pwl(0 0 78u 0 78.002u {dvdd} 80u {dvdd} 80.002u 0)
rsel_ref sel_ref_src sel_ref 1k
rsel_x sel_x_src sel_x 1k
rrst_n rst_n_src rst_n 1k

* osc_hv as the charge pump inverter would drive it
vosc osc_hv 0 pwl(0 0 82u 0 82.005u {vdd} 84u {vdd} 84.005u 0)

* shifters under test
xup_ref avdd 0 dvdd sel_ref sel_ref_hv level_up
xup_x avdd 0 dvdd sel_x sel_x_hv level_up
xup_rst avdd 0 dvdd rst_n rst_n_hv level_up
xdown dvdd 0 osc_hv osc level_down

* next stages: the switch driver, and a 1.2 V logic input on osc
xdrv avdd 0 osc_hv sel_ref_hv sel_x_hv rst_n_hv avdd s_in s_in_b s_ref s_ref_b s_cm s_cm_b rst rst_b switch_driver
xload_osc osc 0 cparasitic c=10f

.control
tran 0.2n 86u 0 10n

let vdd_v = -1
let dvdd_v = -1
meas tran vdd_v find v(avdd) at=9u
meas tran dvdd_v find v(dvdd) at=69u
if vdd_v < 0 | dvdd_v < 0
  echo "error: supplies not found"
  quit 1
end

let failures = 0
let delay_worst = 0

* every level_up output stays low through avdd power-up, dvdd absent and the dvdd ramp
let low_limit = 0.1*vdd_v
foreach out sel_ref_hv sel_x_hv rst_n_hv
  let peak = -1
  meas tran peak max v($out) from=0 to=69u
  if peak < 0
    echo "error: no peak found on $out"
    quit 1
  end
  if peak > low_limit
    echo "fail: $out rose to $&peak V before dvdd was up"
    let failures = failures + 1
  end
end

* both edges of every shifter: 50 % delay, and 10 % of the rail within 200 ns
set ins = ( sel_ref sel_x rst_n osc_hv )
set outs = ( sel_ref_hv sel_x_hv rst_n_hv osc )
compose t_edge values 70u 74u 78u 82u
compose in_swing values $&dvdd_v $&dvdd_v $&dvdd_v $&vdd_v
compose out_rail values $&vdd_v $&vdd_v $&vdd_v $&dvdd_v
let k = 1
while k <= 4
  set in = $ins[$&k]
  set out = $outs[$&k]
  let in_half = in_swing[k-1]/2
  let out_half = out_rail[k-1]/2
  let out_high = 0.9*out_rail[k-1]
  let out_low = 0.1*out_rail[k-1]
  let t_rise = t_edge[k-1] - 0.5u
  let t_fall = t_edge[k-1] + 1.5u

  let t_in_r = -1
  let t_in_f = -1
  meas tran t_in_r when v($in)=$&in_half rise=1 td=$&t_rise
  meas tran t_in_f when v($in)=$&in_half fall=1 td=$&t_fall
  if t_in_r < 0 | t_in_f < 0
    echo "error: input $in did not toggle"
    quit 1
  end

  let t_mid_r = -1
  let t_mid_f = -1
  let t_end_r = -1
  let t_end_f = -1
  meas tran t_mid_r when v($out)=$&out_half rise=1 td=$&t_rise
  meas tran t_mid_f when v($out)=$&out_half fall=1 td=$&t_fall
  meas tran t_end_r when v($out)=$&out_high rise=1 td=$&t_rise
  meas tran t_end_f when v($out)=$&out_low fall=1 td=$&t_fall

  if t_mid_r < 0 | t_end_r < 0
    echo "fail: $out never rose"
    let failures = failures + 1
  else
    let delay = t_mid_r - t_in_r
    if delay > delay_worst
      let delay_worst = delay
    end
    if t_end_r - t_in_r > 200n
      echo "fail: $out rose too slowly"
      let failures = failures + 1
    end
  end
  if t_mid_f < 0 | t_end_f < 0
    echo "fail: $out never fell"
    let failures = failures + 1
  else
    let delay = t_mid_f - t_in_f
    if delay > delay_worst
      let delay_worst = delay
    end
    if t_end_f - t_in_f > 200n
      echo "fail: $out fell too slowly"
      let failures = failures + 1
    end
  end
  let k = k + 1
end

let delay_ns = delay_worst*1e9
echo "failures = $&failures"
echo "delay_ns = $&delay_ns"
.endc
.end
