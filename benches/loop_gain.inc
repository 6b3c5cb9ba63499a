* Integrator loop gain by Middlebrook's double injection, with the sampler plate on vcm and on inp
* The deck opens the loop with vprobe (ota_out to vint) and iprobe (into vint), and sets the
* plate selects vs_cm, vs_cm_b, vs_in and vs_in_b for the plate on vcm. A copy of the OTA with its
* output held by vgm_out and 1 V ac on its input gives the transconductance.
.control
* operating point window around vcm, V
let window = 0.05
op
let supply = v(avdd)
set high = "$&supply"

foreach position vcm inp

  * plate position
  strcmp on_vcm $position "vcm"
  if $on_vcm <> 0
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

  * transconductance of the OTA copy at 1 kHz
  if $on_vcm = 0
    let ota_gm_ms = abs(i(vgm_out)[0])*1e3
    echo "ota_gm_ms = $&ota_gm_ms"
  end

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
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$position}.txt loop_db loop_deg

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
