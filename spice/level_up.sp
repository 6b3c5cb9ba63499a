* dvdd to avdd level shifter, non-inverting, out low without dvdd
.subckt level_up avdd avss dvdd in out

* input complement on dvdd
xn_inb inb in avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1     ; drives only the gate of xn_clr
xp_inb inb in dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1

* pull-downs driven from dvdd
* At ss, -20 C with avdd 3.6 V and dvdd 1.08 V these flip the latch once in passes 0.75 V.
xn_set a in avss avss sg13_hv_nmos w=8u l=0.45u ng=4         ; about 20x the pull-up it fights
xn_clr b inb avss avss sg13_hv_nmos w=8u l=0.45u ng=4        ; same as xn_set

* cross-coupled pull-ups
xp_a a b avdd avdd sg13_hv_pmos w=0.3u l=3u ng=1             ; weak, so a 1.08 V gate can beat it
xp_b b a avdd avdd sg13_hv_pmos w=0.3u l=3u ng=1             ; same as xp_a

* power-up state
* Node a has no pull-down while in is low. The capacitor lifts it with avdd and the keeper then
* holds b low, so out stays low while dvdd is absent and while it ramps.
xn_keep b a avss avss sg13_hv_nmos w=1u l=0.45u ng=1         ; wins over xp_b once a passes 1 V
xc_keep a avdd cap_cmim w=6u l=6u                            ; 54 fF, about 3x the rest of node a

* dvdd loss
* Without dvdd neither pull-down is driven and the latch would keep a high output. Node lost then
* rises and xn_lost pulls b low, which returns out to low whatever in was. While dvdd is up the
* two diode drops hold xp_sense below threshold, so the idle current stays at a few nA.
xp_drop1 s1 s1 avdd avdd sg13_hv_pmos w=0.3u l=8u ng=1       ; long: 3 nA idle at ff, 85 C, yet 0.7 nA into lost at ss, -20 C
xp_drop2 s2 s2 s1 avdd sg13_hv_pmos w=0.3u l=8u ng=1         ; same as xp_drop1
xp_sense lost dvdd s2 avdd sg13_hv_pmos w=0.3u l=2u ng=1     ; short, so lost takes the charge on s2 as soon as dvdd drops
xn_sense lost dvdd avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; unit, holds lost low while dvdd is above 0.6 V
xn_lost b lost avss avss sg13_hv_nmos w=1u l=0.45u ng=1      ; same as xn_keep

* output
xn_out out a avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1      ; a few fF of switch driver gates
xp_out out a avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
.ends level_up
