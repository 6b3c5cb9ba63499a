Charge pump: Ich source and sink into vg at 1.2 V, their match, osc_hv levels

* supplies, the pump has its own so that its current can be read
vdd      avdd     0   {vdd}
vdd_pump avdd_cp  0   {vdd}

* bias block with its next stages stood in by diodes
iref     avdd  iref  dc 1u ac 1
rref     avdd  iref  100meg
xbias    avdd  0  iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias
xota_in  ib_ota ib_ota avdd avdd sg13_hv_pmos w=20u l=1u ng=1
xcmp_in  ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=2u  l=8u ng=1

* vg and vcm held at 1.2 V, the vg source reads Ich, and hsense turns it into a voltage for .noise
vvg      vg    0  1.2
vvcm     vcm   0  1.2
hsense   isense 0 vvg 1

* cmp: low, then high, then low under reset
vcmp     cmp   0  dc 0 pwl(0 0 100u 0 100.02u {vdd} 200u {vdd} 200.02u 0)
vrst     rst   0  pwl(0 0 220u 0 220.02u {vdd} 260u {vdd})

xdut     avdd_cp 0 cmp rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump

* osc_hv load: Coff to vg, switch driver and shifter inputs
xcoff    osc_hv  vg  cap_cmim w=20u l=20u
xwire    osc_hv  0   cparasitic c=50f

.control
tran 5n 260u 0 50n

* Ich in each half
let sink_na = -1
let source_na = -1
meas tran isink avg i(vvg) from=50u to=100u
meas tran isource avg i(vvg) from=150u to=200u
let sink_na = -isink*1e9
let source_na = isource*1e9
if sink_na < 0
  echo "error: the sink does not pull current out of vg while osc_hv is high"
  quit 1
end
if source_na < 0
  echo "error: the source does not push current into vg while osc_hv is low"
  quit 1
end
let mismatch_pct = 200*abs(source_na-sink_na)/(source_na+sink_na)
echo "sink_na = $&sink_na"
echo "source_na = $&source_na"
echo "mismatch_pct = $&mismatch_pct"

* osc_hv levels and edges
let top = v(avdd)[0]
meas tran vhigh avg v(osc_hv) from=50u to=100u
meas tran vlow avg v(osc_hv) from=150u to=200u
meas tran vreset avg v(osc_hv) from=230u to=260u
let rail_error = 0.02*top
if vhigh < top-rail_error
  echo "error: osc_hv high level short of avdd"
  quit 1
end
if vlow > rail_error
  echo "error: osc_hv low level above avss"
  quit 1
end
if vreset > rail_error
  echo "error: rst does not hold osc_hv low"
  quit 1
end
let v10 = 0.1*top
let v90 = 0.9*top
let fall_ns = -1
meas tran tfall90 when v(osc_hv)=$&v90 fall=1
meas tran tfall10 when v(osc_hv)=$&v10 fall=1
let fall_ns = (tfall10-tfall90)*1e9
if fall_ns < 0
  echo "error: osc_hv never fell"
  quit 1
end
let rise_ns = -1
meas tran trise10 when v(osc_hv)=$&v10 rise=1
meas tran trise90 when v(osc_hv)=$&v90 rise=1
let rise_ns = (trise90-trise10)*1e9
if rise_ns < 0
  echo "error: osc_hv never rose"
  quit 1
end
echo "osc_high_v = $&vhigh"
echo "osc_low_v = $&vlow"
echo "osc_rst_v = $&vreset"
echo "osc_rise_ns = $&rise_ns"
echo "osc_fall_ns = $&fall_ns"

* pump supply current, source and sink both running
meas tran ipump avg i(vdd_pump) from=50u to=100u
let supply_ua = abs(ipump)*1e6
echo "supply_ua = $&supply_ua"

* Charge-current noise spectra for benches/noise_measure.py, the sink with cmp low, then the source.
* An estimate from .noise.
set high = "$&top"
set wr_singlescale
set wr_vecnames
foreach side sink source
  strcmp is_source $side "source"
  if $is_source = 0
    alter vcmp dc = $high
  end
  op
  let ich = abs(i(vvg))
  if ich < 10n
    echo "error: no charge current from the $side at the operating point"
    quit 1
  end
  set ich_value = "$&ich"
  noise v(isense) iref dec 20 1 1meg
  setplot previous
  let density = onoise_spectrum^2
  let ich = 0*density + $ich_value
  wrdata noise_{$side}.txt density ich
end
.endc

.end
