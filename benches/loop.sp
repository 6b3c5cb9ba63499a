Integrator loop gain with the sampler plate on vcm and on inp
.include $ROOT/spice/integrator.sp

* supplies, bias and vcm
vavdd avdd 0 {vdd}
iiref 0 iref 1u
riref iref 0 100meg
xbias avdd 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias
vcm_src vcm_src 0 1.2
rcm vcm_src vcm 1k

* sampler inputs, the thermopile shorted
vfs refp_src vcm_src 50m
rref refp_src refp 1k
rtp vcm_src inp 100k

* integrator, opened at the OTA output by the probe
xota avdd 0 vg vcm ota_out ib_ota ota
vprobe ota_out vint dc 0 ac 0
iprobe 0 vint dc 0 ac 0
xnetwork avdd 0 vg vint osc_hv rst rst_b integrator_network
vrst rst 0 0
vrst_b rst_b 0 {vdd}

* Nothing else holds vg at dc, so this inductor closes the loop for the operating point. It
* resonates with Cint near 2 Hz, far below the band that is measured.
lfb vg vint 1g

* loads on vg and vint, the pump steering input tied low
xsampler avdd 0 inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler
xpump avdd 0 0 rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump
xcmp avdd 0 vint vcm ib_cmp rst cmp comparator

* plate selects, set per position below
vs_in s_in 0 0
vs_in_b s_in_b 0 {vdd}
vs_ref s_ref 0 0
vs_ref_b s_ref_b 0 {vdd}
vs_cm s_cm 0 {vdd}
vs_cm_b s_cm_b 0 0

.control
* operating point window around vcm, V
let window = 0.05
op
let supply = v(avdd)
set high = "$&supply"

foreach position vcm inp

  * plate position
  if $position eq inp
    alter vs_cm dc = 0
    alter vs_cm_b dc = $high
    alter vs_in dc = $high
    alter vs_in_b dc = 0
  end

  * operating point
  op
  let offset_vint = abs(v(vint) - v(vcm))
  let offset_vg = abs(v(vg) - v(vcm))
  if offset_vint > window
    echo "error: vint is $&offset_vint V from vcm with the plate on $position"
    quit 1
  end
  if offset_vg > window
    echo "error: vg is $&offset_vg V from vcm with the plate on $position"
    quit 1
  end
  let offset_mv = offset_vint*1e3
  echo "offset_{$position}_mv = $&offset_mv"

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 100meg
  set voltage_run = $curplot
  let vx = v(vint)
  let vy = v(ota_out)

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 100meg
  let iy = i(vprobe)

  * Middlebrook's double injection
  let tv = -{$voltage_run}.vy/{$voltage_run}.vx
  let ti = -iy/(iy + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * crossover and margin, interpolated in log frequency
  let frequency_hz = real(frequency)
  let npoints = length(loop_db)
  let fall = -1
  let k = 1
  while k < npoints
    let previous = k - 1
    if loop_db[k] < 0
      if loop_db[previous] >= 0
        if fall < 0
          let fall = k
        end
      end
    end
    if loop_db[k] >= 0
      if loop_db[previous] < 0
        if fall > 0
          echo "error: loop gain rises above 0 dB again with the plate on $position"
          quit 1
        end
      end
    end
    let k = k + 1
  end
  if fall < 0
    echo "error: loop gain never falls through 0 dB with the plate on $position"
    quit 1
  end
  let before = fall - 1
  let share = loop_db[before]/(loop_db[before] - loop_db[fall])
  let fc = frequency_hz[before]*(frequency_hz[fall]/frequency_hz[before])^share
  let phase = loop_deg[before] + share*(loop_deg[fall] - loop_deg[before])
  let margin = 180 + phase
  if margin > 180
    let margin = margin - 360
  end

  let fc_mhz = fc/1e6
  echo "crossover_{$position}_mhz = $&fc_mhz"
  echo "phase_margin_{$position}_deg = $&margin"
  set margin_$position = "$&margin"
end

let lowest = $margin_vcm
if $margin_inp < lowest
  let lowest = $margin_inp
end
echo "phase_margin_deg = $&lowest"
.endc
.end
