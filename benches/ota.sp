* OTA block bench: ota_integrator and ota_quarter
.include ../build/netlist/ota_integrator.spice
.include ../build/netlist/ota_quarter.spice

.param vdd=1.2
.param ibias=3.5u

* supply, reference and input drive
vsupply vdd 0 {vdd}
vref ref 0 0.6
vsig sig 0 dc 0.6 ac 1 sin(0.6 0.05 10k)
btemp temperature 0 v=temper

* Stand-in for the bias DAC output: a diode of two tail units fed 3.5 uA at
* fine code 4. Every OTA copy gets its own, so no two copies share a vbn node.
.subckt dac_standin vbn vdd
ibias vdd vbn {ibias}
rparallel vdd vbn 100meg
xunit1 vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit2 vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* ota_integrator, output held at vref by a 0 V source
xbias_held_int vbn_held_int vdd dac_standin
rsource_held_int sig inp_source_int 100
vsense_inp_int inp_source_int inp_held_int 0
rsource_inn_held_int ref inn_held_int 100
vsupply_int vdd vdd_held_int 0
xheld_int inp_held_int inn_held_int out_held_int vbn_held_int vdd_held_int 0 ota_integrator
vhold_int out_held_int ref 0
hsense_int sense_int 0 vhold_int 1

* ota_integrator, output open except at DC
xbias_open_int vbn_open_int vdd dac_standin
rsource_open_int sig inp_open_int 100
rsource_inn_open_int ref inn_open_int 100
xopen_int inp_open_int inn_open_int out_open_int vbn_open_int vdd 0 ota_integrator
lhold_int out_open_int ref 1g

* ota_integrator, output driven for its admittance
xbias_driven_int vbn_driven_int vdd dac_standin
rsource_driven_int ref inp_driven_int 100
rsource_inn_driven_int ref inn_driven_int 100
xdriven_int inp_driven_int inn_driven_int out_driven_int vbn_driven_int vdd 0 ota_integrator
vdrive_int out_driven_int 0 dc 0.6 ac 0

* ota_quarter, the same three copies
xbias_held_qtr vbn_held_qtr vdd dac_standin
rsource_held_qtr sig inp_source_qtr 100
vsense_inp_qtr inp_source_qtr inp_held_qtr 0
rsource_inn_held_qtr ref inn_held_qtr 100
vsupply_qtr vdd vdd_held_qtr 0
xheld_qtr inp_held_qtr inn_held_qtr out_held_qtr vbn_held_qtr vdd_held_qtr 0 ota_quarter
vhold_qtr out_held_qtr ref 0
hsense_qtr sense_qtr 0 vhold_qtr 1

xbias_open_qtr vbn_open_qtr vdd dac_standin
rsource_open_qtr sig inp_open_qtr 100
rsource_inn_open_qtr ref inn_open_qtr 100
xopen_qtr inp_open_qtr inn_open_qtr out_open_qtr vbn_open_qtr vdd 0 ota_quarter
lhold_qtr out_open_qtr ref 1g

xbias_driven_qtr vbn_driven_qtr vdd dac_standin
rsource_driven_qtr ref inp_driven_qtr 100
rsource_inn_driven_qtr ref inn_driven_qtr 100
xdriven_qtr inp_driven_qtr inn_driven_qtr out_driven_qtr vbn_driven_qtr vdd 0 ota_quarter
vdrive_qtr out_driven_qtr 0 dc 0.6 ac 0

.control
save v(temperature) sense_int sense_qtr inoise_spectrum onoise_spectrum
+ v(inp_held_int) v(inn_held_int) i(vhold_int) i(vsense_inp_int) i(vsupply_int)
+ v(inp_open_int) v(inn_open_int) v(out_open_int) v(out_driven_int) i(vdrive_int)
+ v(inp_held_qtr) v(inn_held_qtr) i(vhold_qtr) i(vsense_inp_qtr) i(vsupply_qtr)
+ v(inp_open_qtr) v(inn_open_qtr) v(out_open_qtr) v(out_driven_qtr) i(vdrive_qtr)
set fourgridsize=1000

* A failed analysis leaves the previous plot current, and its vectors would be
* read again as if new. Every figure starts as a sentinel, each analysis runs
* at its own frequency, and a figure is set only when the current plot is the
* one just run.
foreach name gm_int gm_qtr adc_int adc_qtr phi_int phi_qtr cin_int cin_qtr cout_int cout_qtr fn_int fn_qtr hd3_int hd3_qtr s_int s_qtr idd_int idd_qtr
  set $name = -1e30
end
set kt4 = -1e30
let twopi = 2*pi

* operating point
op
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

* DC gain, outputs open
ac lin 1 1 1
if abs(real(frequency) - 1) < 0.01
  let gain = real(v(out_open_int)/(v(inp_open_int) - v(inn_open_int)))
  set adc_int = "$&gain"
  let gain = real(v(out_open_qtr)/(v(inp_open_qtr) - v(inn_open_qtr)))
  set adc_qtr = "$&gain"
end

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

* S from Gm at the bias current scaled by 1.05 and 0.95
alterparam ibias=3.675u
reset
ac lin 1 1.001k 1.001k
if abs(real(frequency) - 1.001k) < 0.01
  let gm_high = real(i(vhold_int)/(v(inp_held_int) - v(inn_held_int)))
  set gm_high_int = "$&gm_high"
  let gm_high = real(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr)))
  set gm_high_qtr = "$&gm_high"
  alterparam ibias=3.325u
  reset
  ac lin 1 1.002k 1.002k
  if abs(real(frequency) - 1.002k) < 0.01
    let s_sens = ln($gm_high_int/real(i(vhold_int)/(v(inp_held_int) - v(inn_held_int))))/ln(1.05/0.95)
    set s_int = "$&s_sens"
    let s_sens = ln($gm_high_qtr/real(i(vhold_qtr)/(v(inp_held_qtr) - v(inn_held_qtr))))/ln(1.05/0.95)
    set s_qtr = "$&s_sens"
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
if $phi_int > -1e29
  echo "phi_mrad_int = $phi_int"
else
  echo "ERROR: phi_mrad_int was not measured"
end
if $s_int > -1e29
  echo "s_sens_int = $s_int"
else
  echo "ERROR: s_sens_int was not measured"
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
if $phi_qtr > -1e29
  echo "phi_mrad_qtr = $phi_qtr"
else
  echo "ERROR: phi_mrad_qtr was not measured"
end
if $s_qtr > -1e29
  echo "s_sens_qtr = $s_qtr"
else
  echo "ERROR: s_sens_qtr was not measured"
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
.endc
.end
