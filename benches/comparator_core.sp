Comparator core: extracted comparator alone, thresholds on the integrator ramp, h, delay and reset

* supplies, the comparator has its own so that its current can be read
vdd      avdd    0  {vdd}
vdd_cmp  avdd_c  0  {vdd}

* bias: the bias block's cascoded sink pulls 1 uA out of ibias
ibias    ib_cmp  0  1u
rbias    ib_cmp  0  100meg
rbias_off cmp_off 0 100meg

* vin: up and down at 10 mV/us, then at 2.5 mV/us, then reset cases
* From 230 us rst is high with vin below the band, vin moves into the band,
* and rst is released at 250 us.
vvref    vref  0  1.2
vvin     vin   0  pwl(0 1.1 20u 1.1 40u 1.3 60u 1.1 140u 1.3 220u 1.1 245u 1.1 246u 1.2 280u 1.2)
vrst     rst   0  pwl(0 0 230u 0 230.02u {vdd} 250u {vdd} 250.02u 0)

xdut     avdd_c 0 vin vref ib_cmp  rst out     comparator
xdut_off avdd   0 vin vref cmp_off rst out_off comparator

* charge pump NOR input
* Gates of a 2u/0.5u PMOS and a 0.5u/0.5u NMOS: 1.25 um2 at 4.6 fF/um2 (7.4 nm
* thick oxide) plus overlap is about 8 fF. We add 7 fF for some 50 um of wire.
cload     out     0  15f
cload_off out_off 0  15f

.control
tran 5n 280u 0 20n
let top = v(avdd)[0]
let half = top/2

* thresholds at 10 mV/us and at 2.5 mV/us
let rise_fast = -1
let fall_fast = -1
let rise_slow = -1
let fall_slow = -1
* Each search has its own ramp's window, so an edge under rst is never taken for one.
meas tran rise_fast find v(vin) when v(out)=$&half rise=1 from=20u to=60u
meas tran fall_fast find v(vin) when v(out)=$&half fall=1 from=20u to=60u
meas tran rise_slow find v(vin) when v(out)=$&half rise=1 from=60u to=220u
meas tran fall_slow find v(vin) when v(out)=$&half fall=1 from=60u to=220u
if rise_fast < 0
  echo "error: out never rose on the fast ramp"
  quit 1
end
if fall_fast < 0
  echo "error: out never fell on the fast ramp"
  quit 1
end
if rise_slow < 0
  echo "error: out never rose on the slow ramp"
  quit 1
end
if fall_slow < 0
  echo "error: out never fell on the slow ramp"
  quit 1
end

* Delay from the two ramp rates, taking it as the same on both.
let delay_rise = (rise_fast-rise_slow)/7.5e3
let delay_fall = (fall_slow-fall_fast)/7.5e3
let delay_ns = 0.5*(delay_rise+delay_fall)*1e9
let h_mv = 0.5*(rise_fast-fall_fast)*1e3
let offset_mv = abs(0.5*(rise_fast+fall_fast)-1.2)*1e3
echo "vth_rise_v = $&rise_fast"
echo "vth_fall_v = $&fall_fast"
echo "h_mv = $&h_mv"
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"

* supply current over the fast ramp, bias included
meas tran icomp avg i(vdd_cmp) from=20u to=60u
let supply_ua = abs(icomp)*1e6
echo "supply_ua = $&supply_ua"

* rst with bias: out forced high below the band, held high after release inside it
meas tran vlow avg v(out) from=225u to=230u
meas tran vreset min v(out) from=232u to=250u
meas tran vrelease min v(out) from=251u to=280u
if vlow > 0.1*top
  echo "error: out is not low below the band before rst"
  quit 1
end
if vreset < 0.9*top
  echo "error: rst does not force out high with bias"
  quit 1
end
if vrelease < 0.9*top
  echo "error: out left the high state after rst was released inside the band"
  quit 1
end
echo "rst_out_v = $&vreset"
echo "release_out_v = $&vrelease"

* rst without bias
meas tran vnobias min v(out_off) from=232u to=250u
if vnobias < 0.9*top
  echo "error: rst does not force out high without bias"
  quit 1
end
echo "rst_out_nobias_v = $&vnobias"
.endc

.end
