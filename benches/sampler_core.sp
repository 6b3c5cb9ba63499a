Sampler core: extracted sampler alone, switch resistance over the signal range

vavdd avdd 0 {vdd}
vvg vg 0 1.2

* two static copies: inp with vcm closed, and refp with vcm closed
vsweep sweep 0 1.2
vron_in ron_in sweep 5m
vron_cm1 ron_cm1 sweep -5m
vron_ref ron_ref sweep 5m
vron_cm2 ron_cm2 sweep -5m
xron1 avdd 0 ron_in ron_ref1 ron_cm1 vg avdd 0 0 avdd avdd 0 sampler
xron2 avdd 0 ron_in2 ron_ref ron_cm2 vg 0 avdd avdd 0 avdd 0 sampler
rron_ref1 ron_ref1 sweep 1meg
rron_in2 ron_in2 sweep 1meg

.control
save v(ron_in) v(ron_ref) v(ron_cm1) v(ron_cm2) v(xron1.plate) v(xron2.plate) i(vron_in) i(vron_ref) i(vron_cm1) i(vron_cm2)
dc vsweep 1.15 1.30 0.005

* each switch from its input to the plate, the worst over the sweep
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

* A switch that stays open reads as a huge or negative resistance.
let ron_best = vecmin(r_in)
if vecmin(r_cm1) < ron_best
  let ron_best = vecmin(r_cm1)
end
if vecmin(r_ref) < ron_best
  let ron_best = vecmin(r_ref)
end
if vecmin(r_cm2) < ron_best
  let ron_best = vecmin(r_cm2)
end
if ron_best <= 0 | ron_worst > 1e6
  echo "error: a switch did not close in the resistance sweep"
  quit 1
end
let ron_kohm = ron_worst/1000
echo "ron_kohm = $&ron_kohm"
.endc
.end
