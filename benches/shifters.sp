* level shifters: power-up with dvdd absent, dvdd ramp, both edges of every shifter, loss of dvdd

* supplies: avdd first, dvdd absent until 10 us, then a slow ramp
* dvdd is then lost twice with every input high, at once at 92 us and over 10 us from 132 us, and
* comes back in 2 us at 116 us and 156 us.
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 10u 0 60u {dvdd} 92u {dvdd} 92.01u 0 116u 0 118u {dvdd}
+ 132u {dvdd} 142u 0 156u 0 158u {dvdd})

* dvdd logic inputs, through 1 kOhm with 2 ns edges
* While high they follow dvdd down, as the logic's own outputs would.
vsel_ref sel_ref_src 0 pwl(0 0 70u 0 70.002u {dvdd} 72u {dvdd} 72.002u 0
+ 88u 0 88.002u {dvdd} 92u {dvdd} 92.01u 0 122u 0 122.002u {dvdd} 124u {dvdd} 124.002u 0
+ 128u 0 128.002u {dvdd} 132u {dvdd} 142u 0 162u 0 162.002u {dvdd} 164u {dvdd} 164.002u 0)
vsel_x sel_x_src 0 pwl(0 0 74u 0 74.002u {dvdd} 76u {dvdd} 76.002u 0
+ 88u 0 88.002u {dvdd} 92u {dvdd} 92.01u 0 122u 0 122.002u {dvdd} 124u {dvdd} 124.002u 0
+ 128u 0 128.002u {dvdd} 132u {dvdd} 142u 0 162u 0 162.002u {dvdd} 164u {dvdd} 164.002u 0)
vrst_n rst_n_src 0 pwl(0 0 78u 0 78.002u {dvdd} 80u {dvdd} 80.002u 0
+ 88u 0 88.002u {dvdd} 92u {dvdd} 92.01u 0 122u 0 122.002u {dvdd} 124u {dvdd} 124.002u 0
+ 128u 0 128.002u {dvdd} 132u {dvdd} 142u 0 162u 0 162.002u {dvdd} 164u {dvdd} 164.002u 0)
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
tran 0.2n 166u 0 10n

let vdd_v = -1
let dvdd_v = -1
meas tran vdd_v find v(avdd) at=9u
meas tran dvdd_v find v(dvdd) at=69u
if vdd_v < 0 | dvdd_v < 0
  echo "error: supplies not found"
  quit 1
end

* dvdd really gone and back
let dvdd_gone = -1
let dvdd_slow_gone = -1
let dvdd_back = -1
let dvdd_slow_back = -1
meas tran dvdd_gone find v(dvdd) at=100u
meas tran dvdd_slow_gone find v(dvdd) at=150u
meas tran dvdd_back find v(dvdd) at=120u
meas tran dvdd_slow_back find v(dvdd) at=160u
if dvdd_back < 0.99*dvdd_v | dvdd_slow_back < 0.99*dvdd_v
  echo "error: dvdd did not come back"
  quit 1
end
if dvdd_gone > 0.01*dvdd_v | dvdd_slow_gone > 0.01*dvdd_v
  echo "error: dvdd was not removed"
  quit 1
end
foreach in sel_ref sel_x rst_n
  let in_fast = -1
  let in_slow = -1
  meas tran in_fast find v($in) at=91.9u
  meas tran in_slow find v($in) at=131.9u
  if in_fast < 0.9*dvdd_v | in_slow < 0.9*dvdd_v
    echo "error: input $in was not high when dvdd was removed"
    quit 1
  end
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
* The level_up edges are repeated after each return of dvdd.
set ins = ( sel_ref sel_x rst_n osc_hv sel_ref sel_x rst_n sel_ref sel_x rst_n )
set outs = ( sel_ref_hv sel_x_hv rst_n_hv osc sel_ref_hv sel_x_hv rst_n_hv sel_ref_hv sel_x_hv rst_n_hv )
compose t_edge values 70u 74u 78u 82u 122u 122u 122u 162u 162u 162u
compose in_swing values $&dvdd_v $&dvdd_v $&dvdd_v $&vdd_v $&dvdd_v $&dvdd_v $&dvdd_v $&dvdd_v $&dvdd_v $&dvdd_v
compose out_rail values $&vdd_v $&vdd_v $&vdd_v $&dvdd_v $&vdd_v $&vdd_v $&vdd_v $&vdd_v $&vdd_v $&vdd_v
let k = 1
while k <= 10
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

* loss of dvdd with every input high
* Each level_up output must reach 10 % of avdd within 20 us of the start of the loss, counted
* from the top of the slow ramp too, and stay there until dvdd is back.
compose t_drop values 92u 132u
compose t_back values 116u 156u
let high_limit = 0.9*vdd_v
let fall_worst = 0
let fall_missing = 0
foreach out sel_ref_hv sel_x_hv rst_n_hv
  let k = 1
  while k <= 2
    let t_before = t_drop[k-1] - 0.1u
    let t_start = t_drop[k-1]
    let t_stop = t_back[k-1] - 0.1u
    let v_before = -1
    meas tran v_before find v($out) at=$&t_before
    if v_before < high_limit
      echo "fail: $out was not high when dvdd was lost at $&t_start s"
      let failures = failures + 1
      let fall_missing = 1
    else
      let t_end_f = -1
      meas tran t_end_f when v($out)=$&low_limit fall=1 td=$&t_start
      if t_end_f < 0
        echo "fail: $out stayed high after dvdd was lost at $&t_start s"
        let failures = failures + 1
        let fall_missing = 1
      else
        let fall = t_end_f - t_start
        if fall > fall_worst
          let fall_worst = fall
        end
        if fall > 20u
          echo "fail: $out took too long to fall after dvdd was lost at $&t_start s"
          let failures = failures + 1
        else
          let t_settled = t_end_f + 1u
          let peak = -1
          meas tran peak max v($out) from=$&t_settled to=$&t_stop
          if peak > low_limit
            echo "fail: $out rose again before dvdd was back at $&t_start s"
            let failures = failures + 1
          end
        end
      end
    end
    let k = k + 1
  end
end

let delay_ns = delay_worst*1e9
echo "failures = $&failures"
echo "delay_ns = $&delay_ns"
if fall_missing = 0
  let dvdd_loss_fall_us = fall_worst*1e6
  echo "dvdd_loss_fall_us = $&dvdd_loss_fall_us"
end
.endc
.end
