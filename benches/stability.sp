Wesbiq stability bench: loop gain and phase margin of the test follower into 20 pF
.include ../build/netlist/follower.spice
.include ../build/netlist/bias_dac.spice
.include ../build/netlist/ota_integrator.spice
.include ../build/netlist/ota_quarter.spice

.param vdd=1.2
.param code=0
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 0.6
rreference vref_source vref 50

* the chip's reference current, sunk by the DAC, as in the macro's fixture
ireference vdd iref 5u
rreference_out vdd iref 20meg

* fine code from logic, 0 or vdd, through 1 kOhm
vfine0 fine0_drive 0 {vdd*bit(code, 0)}
vfine1 fine1_drive 0 {vdd*bit(code, 1)}
vfine2 fine2_drive 0 {vdd*bit(code, 2)}
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k

* bias DAC with its load in the macro
xdac iref fine0 fine1 fine2 vdd vss vbn vdd vss bias_dac
xwire_vbn vbn vss cparasitic c=40f

* In the macro vbn also drives the tail sinks of the filter's four OTAs. The
* OTAs themselves load it here, each wired like the damping OTA (inp at vref,
* inn and out joined) so that out settles at vref and the tails sit at their
* own operating point.
xinput vref load_input load_input vbn vdd vss ota_quarter
xdamp vref load_damp load_damp vbn vdd vss ota_quarter
xint1 vref load_int1 load_int1 vbn vdd vss ota_integrator
xint2 vref load_int2 load_int2 vbn vdd vss ota_integrator

* enables from logic gates, 1 kOhm output
von_drive on_drive 0 {vdd}
voff_drive off_drive 0 0
ron_high on_drive on_high 1k
ron_low off_drive on_low 1k

* switch on, 20 pF bus on out, in driven from 10 kOhm at vref
vsource source 0 dc 0.6 ac 1
rsource source in 10k
xdut in out on_high on_low vbn vdd vss follower
cbus out 0 20p

.control
save in out v(fine0) v(fine1) v(fine2) v(vdd)

* The feedback gate is wired to out inside the cell, so the loop cannot be
* opened from here. For a unity-feedback loop the closed-loop response H
* gives the loop gain as T = H / (1 - H).

* Each code sweeps from its own start frequency, so a refused run cannot pass
* off the previous code's plot as its own, and a figure is set only when its
* code reached the DAC's pins.
foreach name pm_code0 pm_code7 ugb_code0 ugb_code7 gm_code0 gm_code7
  set $name = -999
end
foreach fine_code 0 7
  alterparam code = $fine_code
  reset
  op
  let level_error = abs(v(fine0) - v(vdd)*$fine_code/7) + abs(v(fine1) - v(vdd)*$fine_code/7)
  let level_error = level_error + abs(v(fine2) - v(vdd)*$fine_code/7)
  if level_error < 1e-3
    let start = 1k + 10*$fine_code
    ac dec 50 $&start 1g
    if abs(real(frequency[0]) - (1k + 10*$fine_code)) < 0.01
      let closed = v(out) / v(in)
      let loop = closed / (1 - closed)
      let loop_db = db(loop)
      let loop_phase = 180 / pi * cph(loop)
      let ugb = -1
      meas ac ugb when loop_db=0
      let phase = -999
      meas ac phase find loop_phase when loop_db=0
      if ugb > 0 and phase > -998
        let margin_now = 180 + phase
        let ugb_now = ugb / 1e6
        set pm_code$fine_code = "$&margin_now"
        set ugb_code$fine_code = "$&ugb_now"
        let crossing = -1
        meas ac crossing when loop_phase=-180
        if crossing > 0
          let margin = -999
          meas ac margin find loop_db at=crossing
          if margin > -998
            let gain_margin_now = -margin
            set gm_code$fine_code = "$&gain_margin_now"
          end
        end
      end
    end
  end
end

* figures: the worst of the two codes under the row's names, then each code
if $pm_code0 > -998 and $pm_code7 > -998
  let worst = $pm_code0
  if $pm_code7 < $pm_code0
    let worst = $pm_code7
  end
  echo "phase_margin_deg = $&worst"
  let worst = $ugb_code0
  if $ugb_code7 < $ugb_code0
    let worst = $ugb_code7
  end
  echo "ugb_mhz = $&worst"
  echo "phase_margin_deg_code0 = $pm_code0"
  echo "phase_margin_deg_code7 = $pm_code7"
  echo "ugb_mhz_code0 = $ugb_code0"
  echo "ugb_mhz_code7 = $ugb_code7"
else
  echo "ERROR: phase_margin_deg and ugb_mhz need the unity-gain crossing at both codes (code 0: $pm_code0, code 7: $pm_code7)"
end
if $gm_code0 > -998 and $gm_code7 > -998
  let worst = $gm_code0
  if $gm_code7 < $gm_code0
    let worst = $gm_code7
  end
  echo "gain_margin_db = $&worst"
  echo "gain_margin_db_code0 = $gm_code0"
  echo "gain_margin_db_code7 = $gm_code7"
else
  echo "no gain margin: the loop phase reaches -180 degrees below 1 GHz at code 0 ($gm_code0) or code 7 ($gm_code7) only"
end
.endc
.end
