* OTA block bench: ota_integrator and ota_quarter, biased by bias_dac
.include ../build/netlist/ota_integrator.spice
.include ../build/netlist/ota_quarter.spice
.include ../build/netlist/bias_dac.spice

.param vdd=1.2
.param iref=5u
.param code=4
* The margins read each device by its schematic name, and the extracted slice
* has its devices renumbered, so they are taken only with --schematic and
* --at margins=1.
.param margins=0
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

* supply, reference and input drive
vsupply vdd 0 {vdd}
vref ref 0 0.6
vsig sig 0 dc 0.6 ac 1 sin(0.6 0.05 10k)
vsig_inn sig_inn 0 dc 0.6 ac 0

* The open copies get the AC drive without the tone, because a tone on an
* open output drives it into the rails and stalls the transient.
vsig_open sig_open 0 dc 0.6 ac 1
vinn_open inn_open_source 0 dc 0.6
btemp temperature 0 v=temper

* fine code from logic, 0 or vdd, through 1 kOhm at each DAC
vfine0 fine0_drive 0 {vdd*bit(code, 0)}
vfine1 fine1_drive 0 {vdd*bit(code, 1)}
vfine2 fine2_drive 0 {vdd*bit(code, 2)}

* One bias_dac for each OTA copy, so no two copies share a vbn node. Each
* takes the chip's 5 uA reference from vdd, as in the macro's fixture.
.subckt dac_fixture vbn vdd fine0_drive fine1_drive fine2_drive
ireference vdd iref {iref}
rreference vdd iref 20meg
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
xdac iref fine0 fine1 fine2 vdd 0 vbn vdd 0 bias_dac
.ends

* ota_integrator, output held at vref by a 0 V source
xbias_held_int vbn_held_int vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_held_int sig inp_source_int 100
vsense_inp_int inp_source_int inp_held_int 0
rsource_inn_held_int sig_inn inn_held_int 100
vsupply_int vdd vdd_held_int 0
xheld_int inp_held_int inn_held_int out_held_int vbn_held_int vdd_held_int 0 ota_integrator
vhold_int out_held_int ref 0
hsense_int sense_int 0 vhold_int 1

* ota_integrator, output open except at DC, where it sits at open_level
xbias_open_int vbn_open_int vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_open_int sig_open inp_open_int 100
rsource_inn_open_int inn_open_source inn_open_int 100
xopen_int inp_open_int inn_open_int out_open_int vbn_open_int vdd 0 ota_integrator
lhold_int out_open_int open_level 1g

* ota_integrator, output driven for its admittance
xbias_driven_int vbn_driven_int vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_driven_int ref inp_driven_int 100
rsource_inn_driven_int ref inn_driven_int 100
xdriven_int inp_driven_int inn_driven_int out_driven_int vbn_driven_int vdd 0 ota_integrator
vdrive_int out_driven_int 0 dc 0.6 ac 0

* ota_integrator, inputs set through 100 Ohm and output held by a source,
* for the saturation margins
xbias_swing_int vbn_swing_int vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_swing_int inp_level inp_swing_int 100
rsource_inn_swing_int inn_level inn_swing_int 100
xswing_int inp_swing_int inn_swing_int out_level vbn_swing_int vdd 0 ota_integrator

* ota_quarter, the same four copies
xbias_held_qtr vbn_held_qtr vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_held_qtr sig inp_source_qtr 100
vsense_inp_qtr inp_source_qtr inp_held_qtr 0
rsource_inn_held_qtr sig_inn inn_held_qtr 100
vsupply_qtr vdd vdd_held_qtr 0
xheld_qtr inp_held_qtr inn_held_qtr out_held_qtr vbn_held_qtr vdd_held_qtr 0 ota_quarter
vhold_qtr out_held_qtr ref 0
hsense_qtr sense_qtr 0 vhold_qtr 1

xbias_open_qtr vbn_open_qtr vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_open_qtr sig_open inp_open_qtr 100
rsource_inn_open_qtr inn_open_source inn_open_qtr 100
xopen_qtr inp_open_qtr inn_open_qtr out_open_qtr vbn_open_qtr vdd 0 ota_quarter
lhold_qtr out_open_qtr open_level 1g

xbias_driven_qtr vbn_driven_qtr vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_driven_qtr ref inp_driven_qtr 100
rsource_inn_driven_qtr ref inn_driven_qtr 100
xdriven_qtr inp_driven_qtr inn_driven_qtr out_driven_qtr vbn_driven_qtr vdd 0 ota_quarter
vdrive_qtr out_driven_qtr 0 dc 0.6 ac 0

xbias_swing_qtr vbn_swing_qtr vdd fine0_drive fine1_drive fine2_drive dac_fixture
rsource_swing_qtr inp_level inp_swing_qtr 100
rsource_inn_swing_qtr inn_level inn_swing_qtr 100
xswing_qtr inp_swing_qtr inn_swing_qtr out_level vbn_swing_qtr vdd 0 ota_quarter

* levels for the open outputs and the swing copies
vopen_level open_level 0 0.6
vinp_level inp_level 0 0.6
vinn_level inn_level 0 0.6
vout_level out_level 0 0.6
vmargins margin_flag 0 {margins}

.control
save v(temperature) sense_int sense_qtr inoise_spectrum onoise_spectrum
+ v(inp_held_int) v(inn_held_int) i(vhold_int) i(vsense_inp_int) i(vsupply_int)
+ v(inp_open_int) v(inn_open_int) v(out_open_int) v(out_driven_int) i(vdrive_int)
+ v(inp_held_qtr) v(inn_held_qtr) i(vhold_qtr) i(vsense_inp_qtr) i(vsupply_qtr)
+ v(inp_open_qtr) v(inn_open_qtr) v(out_open_qtr) v(out_driven_qtr) i(vdrive_qtr)
+ v(inp_swing_int) v(inn_swing_int) v(inp_swing_qtr) v(inn_swing_qtr) v(out_level)
+ v(fine0_drive) v(vdd) v(margin_flag)
set fourgridsize=1000

* A failed analysis leaves the previous plot current, and its vectors would be
* read again as if new. Every figure starts as a sentinel, each analysis runs
* at its own frequency or levels, and a figure is set only when the current
* plot is the one just run.
foreach name gm_int gm_qtr phi_inn_int phi_inn_qtr adc_int adc_qtr adc_lo_int adc_lo_qtr adc_hi_int adc_hi_qtr a_inp_high_int a_inp_high_qtr a_inp_low_int a_inp_low_qtr a_inn_high_int a_inn_high_qtr a_inn_low_int a_inn_low_qtr phi_int phi_qtr cin_int cin_qtr cout_int cout_qtr fn_int fn_qtr hd3_int hd3_qtr s_int s_qtr idd_int idd_qtr span_int span_qtr step_int step_qtr
  set $name = -1e30
end
set kt4 = -1e30
let twopi = 2*pi

* operating point
op
set measure_margins = 0
if v(margin_flag) > 0.5
  set measure_margins = 1
end
if abs(v(temperature)) < 1000
  let idd = i(vsupply_int)*1e6
  set idd_int = "$&idd"
  let idd = i(vsupply_qtr)*1e6
  set idd_qtr = "$&idd"
  let kt4 = 4*1.380649e-23*(v(temperature) + 273.15)
  set kt4 = "$&kt4"
end

* Gm at 1 kHz
ac lin 1 1k 1k
if abs(real(frequency) - 1k) < 0.01
  let gm = real(i(vhold_int)/(v(inp_held_int) - v(inn_held_int)))*1e6
  set gm_int = "$&gm"
  let gm = real(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr)))*1e6
  set gm_qtr = "$&gm"
end

* DC gain, outputs open, at vref and 50 mV either side
ac lin 1 1 1
if abs(real(frequency) - 1) < 0.001
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set adc_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set adc_qtr = "$&gain"
end
alter vopen_level dc=0.55
ac lin 1 1.01 1.01
if abs(real(frequency) - 1.01) < 0.001
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set adc_lo_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set adc_lo_qtr = "$&gain"
end
alter vopen_level dc=0.65
ac lin 1 1.02 1.02
if abs(real(frequency) - 1.02) < 0.001
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set adc_hi_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set adc_hi_qtr = "$&gain"
end
alter vopen_level dc=0.6

* DC gain with one input 50 mV off vref and the output held at vref by the
* inductor, which then sinks the output's offset current
alter vsig_open dc=0.65
ac lin 1 1.03 1.03
if abs(real(frequency) - 1.03) < 0.001
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set a_inp_high_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set a_inp_high_qtr = "$&gain"
end

alter vsig_open dc=0.55
ac lin 1 1.04 1.04
if abs(real(frequency) - 1.04) < 0.001
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set a_inp_low_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set a_inp_low_qtr = "$&gain"
end
alter vsig_open dc=0.6

alter vinn_open dc=0.65
ac lin 1 1.05 1.05
if abs(real(frequency) - 1.05) < 0.001
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set a_inn_high_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set a_inn_high_qtr = "$&gain"
end

alter vinn_open dc=0.55
ac lin 1 1.06 1.06
if abs(real(frequency) - 1.06) < 0.001
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set a_inn_low_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set a_inn_low_qtr = "$&gain"
end
alter vinn_open dc=0.6

* excess phase and input capacitance at 300 kHz
ac lin 1 300k 300k
if abs(real(frequency) - 300k) < 0.01
  let phi = -1000*ph(i(vhold_int)/(v(inp_held_int) - v(inn_held_int)))
  set phi_int = "$&phi"
  let phi = -1000*ph(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr)))
  set phi_qtr = "$&phi"
  let cin = imag(i(vsense_inp_int)/v(inp_held_int))/(twopi*300k)*1e15
  set cin_int = "$&cin"
  let cin = imag(i(vsense_inp_qtr)/v(inp_held_qtr))/(twopi*300k)*1e15
  set cin_qtr = "$&cin"
end

* excess phase with the drive on inn alone, the way integrator 1 is driven
alter vsig acmag=0
alter vsig_inn acmag=1
ac lin 1 300.004k 300.004k
if abs(real(frequency) - 300.004k) < 0.01
  let phi = -1000*ph(i(vhold_int)/(v(inp_held_int) - v(inn_held_int)))
  set phi_inn_int = "$&phi"
  let phi = -1000*ph(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr)))
  set phi_inn_qtr = "$&phi"
end
alter vsig acmag=1
alter vsig_inn acmag=0

* output capacitance at 300 kHz, the output sources driven alone
alter vsig acmag=0
alter vdrive_int acmag=1
alter vdrive_qtr acmag=1
ac lin 1 300.001k 300.001k
if abs(real(frequency) - 300.001k) < 0.01
  let cout = imag(-i(vdrive_int)/v(out_driven_int))/(twopi*300.001k)*1e15
  set cout_int = "$&cout"
  let cout = imag(-i(vdrive_qtr)/v(out_driven_qtr))/(twopi*300.001k)*1e15
  set cout_qtr = "$&cout"
end
alter vsig acmag=1
alter vdrive_int acmag=0
alter vdrive_qtr acmag=0

* noise factor F at 300 kHz, input-referred density times Gm over 4kT
noise v(sense_int) vsig lin 1 300.002k 300.002k
if abs(real(frequency) - 300.002k) < 0.01
  let f_noise = inoise_spectrum^2*$gm_int*1e-6/$kt4
  set fn_int = "$&f_noise"
end
noise v(sense_qtr) vsig lin 1 300.003k 300.003k
if abs(real(frequency) - 300.003k) < 0.01
  let f_noise = inoise_spectrum^2*$gm_qtr*1e-6/$kt4
  set fn_qtr = "$&f_noise"
end

* HD3 of the output current, 50 mV peak on inp at 10 kHz, from the last period
tran 0.2u 0.3m 0.1m 0.2u
if time[length(time) - 1] > 0.2999m
  fourier 10k i(vhold_int) i(vhold_qtr)
  let hd3 = 100*fourier11[1][3]/fourier11[1][1]
  set hd3_int = "$&hd3"
  let hd3 = 100*fourier12[1][3]/fourier12[1][1]
  set hd3_qtr = "$&hd3"
end

* S from Gm with the reference scaled by 1.05 and 0.95, against the OTA's own
* supply current, which is its tail current
alterparam iref=5.25u
reset
op
if abs(v(temperature)) < 1000
  let idd_high = i(vsupply_int)
  set idd_high_int = "$&idd_high"
  let idd_high = i(vsupply_qtr)
  set idd_high_qtr = "$&idd_high"
  ac lin 1 1.001k 1.001k
  if abs(real(frequency) - 1.001k) < 0.01
    let gm_high = real(i(vhold_int)/(v(inp_held_int) - v(inn_held_int)))
    set gm_high_int = "$&gm_high"
    let gm_high = real(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr)))
    set gm_high_qtr = "$&gm_high"
    alterparam iref=4.75u
    reset
    op
    if abs(v(temperature)) < 1000
      let idd_low = i(vsupply_int)
      set idd_low_int = "$&idd_low"
      let idd_low = i(vsupply_qtr)
      set idd_low_qtr = "$&idd_low"
      ac lin 1 1.002k 1.002k
      if abs(real(frequency) - 1.002k) < 0.01
        let s_sens = ln($gm_high_int/real(i(vhold_int)/(v(inp_held_int) - v(inn_held_int))))/ln($idd_high_int/$idd_low_int)
        set s_int = "$&s_sens"
        let s_sens = ln($gm_high_qtr/real(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr))))/ln($idd_high_qtr/$idd_low_qtr)
        set s_qtr = "$&s_sens"
      end
    end
  end
end
alterparam iref=5u

* fine Gm span and largest step over codes 0 to 7, each code at its own frequency
set codes_done = 0
set step_int = 0
set step_qtr = 0
foreach fine_code 0 1 2 3 4 5 6 7
  alterparam code = $fine_code
  reset
  let f_code = 1.1k + 10*$fine_code
  ac lin 1 $&f_code $&f_code
  if abs(real(frequency) - (1.1k + 10*$fine_code)) < 0.01
    let gm_now = real(i(vhold_int)/(v(inp_held_int) - v(inn_held_int)))
    if $fine_code > 0
      let step = 100*(gm_now/$gm_last_int - 1)
      if step > $step_int
        set step_int = "$&step"
      end
    else
      set gm_first_int = "$&gm_now"
    end
    set gm_last_int = "$&gm_now"
    let gm_now = real(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr)))
    if $fine_code > 0
      let step = 100*(gm_now/$gm_last_qtr - 1)
      if step > $step_qtr
        set step_qtr = "$&step"
      end
    else
      set gm_first_qtr = "$&gm_now"
    end
    set gm_last_qtr = "$&gm_now"
    let count = $codes_done + 1
    set codes_done = "$&count"
  end
end
if $codes_done = 8
  let span = $gm_last_int/$gm_first_int
  set span_int = "$&span"
  let span = $gm_last_qtr/$gm_first_qtr
  set span_qtr = "$&span"
end

* Saturation margins, Vds - Vdsat of every device that must be saturated, at
* fine codes 0 and 7 with one input or the output 50 mV off vref. The lower
* mirror devices M3 and M4 are left out, because they are meant to run in the
* linear region under M3C and M4C. PSP names the saturation voltage vdss.
set nmos_int = ( x1.xm1 x2.xm1 x3.xm1 x4.xm1 x1.xm2 x2.xm2 x3.xm2 x4.xm2 x1.xm1c x2.xm1c x3.xm1c x4.xm1c x1.xm2c x2.xm2c x3.xm2c x4.xm2c x1.xmt1 x2.xmt1 x3.xmt1 x4.xmt1 x1.xmt2 x2.xmt2 x3.xmt2 x4.xmt2 )
set pmos_int = ( x1.xm3c x2.xm3c x3.xm3c x4.xm3c x1.xm4c x2.xm4c x3.xm4c x4.xm4c )
set nmos_qtr = ( xm1 xm2 xm1c xm2c xmt1 xmt2 )
set pmos_qtr = ( xm3c xm4c )
set margin_int = 1e30
set margin_qtr = 1e30
set where_int = none
set where_qtr = none
set points_done = 0
if $measure_margins = 1
foreach margin_code 0 7
  alterparam code = $margin_code
  reset
  foreach inp_level 0.6 0.65 0.55
    foreach inn_level 0.6 0.65 0.55
      if abs($inp_level - 0.6) + abs($inn_level - 0.6) < 0.07
        alter vinp_level dc = $inp_level
        alter vinn_level dc = $inn_level
        foreach out_level 0.55 0.6 0.65
          alter vout_level dc = $out_level
          op
          let level_error = abs(v(inp_swing_int) - $inp_level) + abs(v(inn_swing_int) - $inn_level) + abs(v(out_level) - $out_level)
          let level_error = level_error + abs(v(fine0_drive) - v(vdd)*$margin_code/7)
          if level_error < 1e-6
            let count = $points_done + 1
            set points_done = "$&count"
            set point = "code $margin_code with inp, inn and out at $inp_level, $inn_level and $out_level volt"
            foreach name $nmos_int
              let device_margin = @n.xswing_int.{$name}.nsg13_lv_nmos[vds] - @n.xswing_int.{$name}.nsg13_lv_nmos[vdss]
              if device_margin < $margin_int
                set margin_int = "$&device_margin"
                set where_int = "$name at $point"
              end
            end
            foreach name $pmos_int
              let device_margin = @n.xswing_int.{$name}.nsg13_lv_pmos[vds] - @n.xswing_int.{$name}.nsg13_lv_pmos[vdss]
              if device_margin < $margin_int
                set margin_int = "$&device_margin"
                set where_int = "$name at $point"
              end
            end
            foreach name $nmos_qtr
              let device_margin = @n.xswing_qtr.{$name}.nsg13_lv_nmos[vds] - @n.xswing_qtr.{$name}.nsg13_lv_nmos[vdss]
              if device_margin < $margin_qtr
                set margin_qtr = "$&device_margin"
                set where_qtr = "$name at $point"
              end
            end
            foreach name $pmos_qtr
              let device_margin = @n.xswing_qtr.{$name}.nsg13_lv_pmos[vds] - @n.xswing_qtr.{$name}.nsg13_lv_pmos[vdss]
              if device_margin < $margin_qtr
                set margin_qtr = "$&device_margin"
                set where_qtr = "$name at $point"
              end
            end
          end
        end
      end
    end
  end
end
end

* figures, or an error line for each one still at its sentinel
if $gm_int > -1e29
  echo "gm_us_int = $gm_int"
else
  echo "ERROR: gm_us_int was not measured"
end
if $adc_int > -1e29
  echo "a_dc_int = $adc_int"
else
  echo "ERROR: a_dc_int was not measured"
end
if $adc_lo_int > -1e29
  echo "a_dc_lo_int = $adc_lo_int"
else
  echo "ERROR: a_dc_lo_int was not measured"
end
if $adc_hi_int > -1e29
  echo "a_dc_hi_int = $adc_hi_int"
else
  echo "ERROR: a_dc_hi_int was not measured"
end
if $a_inp_high_int > -1e29
  echo "a_inp_high_int = $a_inp_high_int"
else
  echo "ERROR: a_inp_high_int was not measured"
end
if $a_inp_low_int > -1e29
  echo "a_inp_low_int = $a_inp_low_int"
else
  echo "ERROR: a_inp_low_int was not measured"
end
if $a_inn_high_int > -1e29
  echo "a_inn_high_int = $a_inn_high_int"
else
  echo "ERROR: a_inn_high_int was not measured"
end
if $a_inn_low_int > -1e29
  echo "a_inn_low_int = $a_inn_low_int"
else
  echo "ERROR: a_inn_low_int was not measured"
end
if $phi_int > -1e29
  echo "phi_mrad_int = $phi_int"
else
  echo "ERROR: phi_mrad_int was not measured"
end
if $phi_inn_int > -1e29
  echo "phi_mrad_inn_int = $phi_inn_int"
else
  echo "ERROR: phi_mrad_inn_int was not measured"
end
if $phi_int > -1e29 & $phi_inn_int > -1e29
  let phi = ($phi_int + $phi_inn_int)/2
  echo "phi_mrad_mean_int = $&phi"
else
  echo "ERROR: phi_mrad_mean_int was not measured"
end
if $s_int > -1e29
  echo "s_sens_int = $s_int"
else
  echo "ERROR: s_sens_int was not measured"
end
if $span_int > -1e29
  echo "gm_span_int = $span_int"
  echo "gm_step_max_pct_int = $step_int"
else
  echo "ERROR: gm_span_int and gm_step_max_pct_int were not measured"
end
if $cin_int > -1e29
  echo "cin_ff_int = $cin_int"
else
  echo "ERROR: cin_ff_int was not measured"
end
if $cout_int > -1e29
  echo "cout_ff_int = $cout_int"
else
  echo "ERROR: cout_ff_int was not measured"
end
if $hd3_int > -1e29
  echo "hd3_pct_int = $hd3_int"
else
  echo "ERROR: hd3_pct_int was not measured"
end
if $fn_int > -1e29
  echo "f_noise_int = $fn_int"
else
  echo "ERROR: f_noise_int was not measured"
end
if $idd_int > -1e29
  echo "idd_ua_int = $idd_int"
else
  echo "ERROR: idd_ua_int was not measured"
end
if $gm_qtr > -1e29
  echo "gm_us_qtr = $gm_qtr"
else
  echo "ERROR: gm_us_qtr was not measured"
end
if $adc_qtr > -1e29
  echo "a_dc_qtr = $adc_qtr"
else
  echo "ERROR: a_dc_qtr was not measured"
end
if $adc_lo_qtr > -1e29
  echo "a_dc_lo_qtr = $adc_lo_qtr"
else
  echo "ERROR: a_dc_lo_qtr was not measured"
end
if $adc_hi_qtr > -1e29
  echo "a_dc_hi_qtr = $adc_hi_qtr"
else
  echo "ERROR: a_dc_hi_qtr was not measured"
end
if $a_inp_high_qtr > -1e29
  echo "a_inp_high_qtr = $a_inp_high_qtr"
else
  echo "ERROR: a_inp_high_qtr was not measured"
end
if $a_inp_low_qtr > -1e29
  echo "a_inp_low_qtr = $a_inp_low_qtr"
else
  echo "ERROR: a_inp_low_qtr was not measured"
end
if $a_inn_high_qtr > -1e29
  echo "a_inn_high_qtr = $a_inn_high_qtr"
else
  echo "ERROR: a_inn_high_qtr was not measured"
end
if $a_inn_low_qtr > -1e29
  echo "a_inn_low_qtr = $a_inn_low_qtr"
else
  echo "ERROR: a_inn_low_qtr was not measured"
end
if $phi_qtr > -1e29
  echo "phi_mrad_qtr = $phi_qtr"
else
  echo "ERROR: phi_mrad_qtr was not measured"
end
if $phi_inn_qtr > -1e29
  echo "phi_mrad_inn_qtr = $phi_inn_qtr"
else
  echo "ERROR: phi_mrad_inn_qtr was not measured"
end
if $phi_qtr > -1e29 & $phi_inn_qtr > -1e29
  let phi = ($phi_qtr + $phi_inn_qtr)/2
  echo "phi_mrad_mean_qtr = $&phi"
else
  echo "ERROR: phi_mrad_mean_qtr was not measured"
end
if $s_qtr > -1e29
  echo "s_sens_qtr = $s_qtr"
else
  echo "ERROR: s_sens_qtr was not measured"
end
if $span_qtr > -1e29
  echo "gm_span_qtr = $span_qtr"
  echo "gm_step_max_pct_qtr = $step_qtr"
else
  echo "ERROR: gm_span_qtr and gm_step_max_pct_qtr were not measured"
end
if $cin_qtr > -1e29
  echo "cin_ff_qtr = $cin_qtr"
else
  echo "ERROR: cin_ff_qtr was not measured"
end
if $cout_qtr > -1e29
  echo "cout_ff_qtr = $cout_qtr"
else
  echo "ERROR: cout_ff_qtr was not measured"
end
if $hd3_qtr > -1e29
  echo "hd3_pct_qtr = $hd3_qtr"
else
  echo "ERROR: hd3_pct_qtr was not measured"
end
if $fn_qtr > -1e29
  echo "f_noise_qtr = $fn_qtr"
else
  echo "ERROR: f_noise_qtr was not measured"
end
if $idd_qtr > -1e29
  echo "idd_ua_qtr = $idd_qtr"
else
  echo "ERROR: idd_ua_qtr was not measured"
end

* the margins count only when every one of the 30 points was measured
if $measure_margins = 0
  echo "margins not measured: they need --schematic --at margins=1"
else
if $points_done = 30
  let margin_mv = $margin_int*1000
  echo "margin_mv_int = $&margin_mv"
  echo "worst margin, ota_integrator: $where_int"
  let margin_mv = $margin_qtr*1000
  echo "margin_mv_qtr = $&margin_mv"
  echo "worst margin, ota_quarter: $where_qtr"
else
  echo "ERROR: margin_mv_int and margin_mv_qtr were measured at $points_done of 30 points"
end
end
.endc
.end
