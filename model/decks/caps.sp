Model capacitances, switch resistance and leakage at the corner
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator.sp

vavdd avdd 0 {vdd}

* integrator network with vg, vint and osc_hv held, reset open
vvg_int vg_int 0 dc 1.2 ac 0
vvint vint 0 dc 1.2 ac 0
vosc osc_hv 0 dc 0 ac 0
xnetwork avdd 0 vg_int vint osc_hv 0 avdd integrator_network

* sampler with the plate on inp
vvg_s vg_s 0 dc 1.2 ac 0
vinp inp 0 dc 1.2 ac 0
vrefp refp 0 1.25
vvcm vcm 0 1.2
vs_in s_in 0 dc {vdd} ac 0
vs_in_b s_in_b 0 dc 0 ac 0
xsampler avdd 0 inp refp vcm vg_s s_in s_in_b 0 avdd 0 avdd sampler

* sampler with the inp and vcm switches closed for the switch resistance
vron_mid ron_mid 0 1.2
vron_in ron_in ron_mid 5m
vron_cm ron_mid ron_cm 5m
vron_ref ron_ref 0 1.2
vvg_r vg_r 0 1.2
xron avdd 0 ron_in ron_ref ron_cm vg_r avdd 0 0 avdd avdd 0 sampler

* couplings to vg placed at the top level
vvg_k vg_k 0 dc 1.2 ac 0
@COUPLINGS@

.control
let omega = 2*pi*10k

* Cint and CL from vint, Coff from osc_hv
alter vvint acmag = 1
ac lin 1 10k 10k
let cint = imag(i(vvg_int))/omega
let cvint = -imag(i(vvint))/omega
echo "result cint = $&cint"
echo "result cl_total = $&cvint"
alter vvint acmag = 0
alter vosc acmag = 1
ac lin 1 10k 10k
let coff = imag(i(vvg_int))/omega
echo "result coff = $&coff"
alter vosc acmag = 0
alter vvg_int acmag = 1
ac lin 1 10k 10k
let cvg_network = -imag(i(vvg_int))/omega
echo "result cvg_network = $&cvg_network"
alter vvg_int acmag = 0

* everything the sampler puts on vg, Cs included
alter vvg_s acmag = 1
ac lin 1 10k 10k
let cvg_sampler = -imag(i(vvg_s))/omega
echo "result cvg_sampler = $&cvg_sampler"
alter vvg_s acmag = 0

* Cs and the plate's own capacitance, at two plate voltages for the voltage coefficient
alter vinp acmag = 1
ac lin 1 10k 10k
let cs = imag(i(vvg_s))/omega
let cplate = -imag(i(vinp))/omega
echo "result cs = $&cs"
echo "result cplate_total = $&cplate"
alter vinp dc = 1.25
ac lin 1 10k 10k
let cs_high = imag(i(vvg_s))/omega
echo "result cs_high = $&cs_high"
alter vinp acmag = 0

* leakage into the plate at 1.25 V
op
let leak_plate_high = i(vinp)
echo "result leak_plate_high = $&leak_plate_high"
alter vinp dc = 1.2

* gate to channel capacitance of the closed inp switch, NMOS and PMOS, seen from the plate side
alter vs_in acmag = 1
ac lin 1 10k 10k
let cgate_n = abs(imag(i(vinp)) + imag(i(vvg_s)))/omega
echo "result cgate_n = $&cgate_n"
alter vs_in acmag = 0
alter vs_in_b acmag = 1
ac lin 1 10k 10k
let cgate_p = abs(imag(i(vinp)) + imag(i(vvg_s)))/omega
echo "result cgate_p = $&cgate_p"
alter vs_in_b acmag = 0

* couplings, one net at a time
@COUPLING_RUNS@

* switch resistance, two closed switches in series through the plate
dc vron_mid 1.15 1.3 0.05
let ron = vecmax(10m/abs(i(vron_in))/2)
echo "result ron = $&ron"
op

* leakage into the held vg and into the plate at 1.2 V
let leak_vg = i(vvg_int) + i(vvg_s)
let leak_plate = i(vinp)
echo "result leak_vg = $&leak_vg"
echo "result leak_plate = $&leak_plate"
quit 0
.endc
.end
