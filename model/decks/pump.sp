Model charge current, its noise and the charge dumped into vg at each osc_hv edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator.sp

vavdd avdd 0 {vdd}
vpump avdd_cp 0 {vdd}

* bias with the OTA and comparator inputs as diodes, iref fed as in the transistor run
iiref 0 iref dc 1u ac 1
riref iref 0 100meg
* From zero Newton found no point with the drawn blocks at one corner or another. The nodeset starts
* iref near its diode voltage and the bias block's logic (bias_ok, its delay and the parking
* switches) in the states it holds while running; 3 V is a guess for avdd at any corner.
.nodeset v(iref)=0.7 v(xbias.ok_n)=0 v(xbias.present)=3 v(xbias.parked)=0 v(xbias.kick_n)=3
+ v(xbias.kick_p)=0 v(xbias.dly)=3 v(xbias.ok_2)=0 v(bias_ok)=3
xbias avdd 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias
xota_in ib_ota ib_ota avdd avdd sg13_hv_pmos w=20u l=1u ng=1
xcmp_in ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=2u l=8u ng=1

* vg and vint held at vcm, hsense turns the vg current into a voltage for .noise
vvg vg 0 1.2
vvcm vcm 0 1.2
vvint vint 0 1.2
hsense isense 0 vvg 1

* cmp edges of 20 ns, osc_hv high (sink) first
vcmp cmp 0 dc 0 pwl(0 0 60u 0 60.02u {vdd} 120u {vdd} 120.02u 0)
xpump avdd_cp 0 cmp 0 vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump

* osc_hv loads: Coff and the reset switch in the integrator network, level_down and the driver input
* The driver is held in reset (bias_ok low). Running, its break-before-make loop is a latch, and with
* the drawn driver Newton found no operating point for the noise runs.
xnetwork avdd 0 vg vint osc_hv 0 avdd integrator_network
vdvdd dvdd 0 {dvdd}
xdown dvdd 0 osc_hv osc level_down
xdriver avdd 0 osc_hv 0 0 avdd 0 s_in s_in_b s_ref s_ref_b s_cm s_cm_b rst rst_b switch_driver
xw_osc osc_hv 0 cparasitic c=40f

.control
save v(osc_hv) i(vvg) v(avdd)
tran 5n 180u 0 20n
let top = v(avdd)[0]
let half = top/2

* charge current in the sink and source halves
let isink = 1
let isource = -1
meas tran isink avg i(vvg) from=40u to=58u
meas tran isource avg i(vvg) from=100u to=118u
if isink >= 0
  echo "error: the sink does not pull current out of vg while osc_hv is high"
  quit 1
end
if isource <= 0
  echo "error: the source does not push current into vg while osc_hv is low"
  quit 1
end
let sink = -isink
let source = isource
echo "result ich_sink = $&sink"
echo "result ich_source = $&source"

* charge at each edge, less the charge current on either side of it
let t_fall = -1
let t_rise = -1
meas tran t_fall when v(osc_hv)=$&half fall=1
meas tran t_rise when v(osc_hv)=$&half rise=1
if t_fall < 0 | t_rise < 0
  echo "error: osc_hv did not switch"
  quit 1
end
meas tran q_fall integ i(vvg) from=55u to=75u
meas tran q_rise integ i(vvg) from=115u to=135u
let dump_fall = q_fall - isink*(t_fall - 55u) - isource*(75u - t_fall)
let dump_rise = q_rise - isource*(t_rise - 115u) - isink*(135u - t_rise)
echo "result dump_fall = $&dump_fall"
echo "result dump_rise = $&dump_rise"
echo "result osc_high = $&top"

* noise of the sink with osc_hv high, then of the source, an estimate from .noise
set wr_singlescale
save all
set wr_vecnames
set high = "$&top"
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
  noise v(isense) iiref dec 20 1 1meg
  setplot previous
  let density = onoise_spectrum^2
  wrdata @DIR@/pump_noise_{$side}.txt density
end
quit 0
.endc
.end
