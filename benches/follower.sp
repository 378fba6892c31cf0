Wesbiq follower bench: gain, loop bandwidth, supply current, switch resistance and isolation
.include ../build/netlist/follower.spice
.include ../build/netlist/bias_dac.spice

.param vdd=1.2
.param loop_ac=1 switch_ac=0 forward_ac=0 reverse_ac=0

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 0.6

* bias: each copy gets its own bias_dac at fine code 4 from the chip's 5 uA,
* so no signal couples between copies through vbn
.subckt dac_bias vbn vdd vss
ireference vdd iref 5u
rreference vdd iref 20meg
vfine_low low_drive vss 0
vfine_high high_drive vss {vdd}
rfine0 low_drive fine0 1k
rfine1 low_drive fine1 1k
rfine2 high_drive fine2 1k
xdac iref fine0 fine1 fine2 vdd vss vbn vdd vss bias_dac
.ends

* enables from logic gates, 1 kOhm output
von_drive on_drive 0 {vdd}
voff_drive off_drive 0 0
ron_high on_drive on_high 1k
ron_low off_drive on_low 1k

* test mode: the filter node drives in through 10 kOhm, out drives the 20 pF bus
vloop_source loop_source 0 dc 0.6 ac {loop_ac}
rloop_source loop_source in_loop 10k
xbias_loop vbn_loop vdd vss dac_bias
xloop in_loop out_loop on_high on_low vbn_loop vdd vss follower
cloop_bus out_loop 0 20p

* switch resistance: 1 uA at 1 kHz into out, in held at vref
rswitch_source vref in_switch 10k
iswitch 0 out_switch dc 0 ac {switch_ac}
xbias_switch vbn_switch vdd vss dac_bias
xswitch in_switch out_switch on_high on_low vbn_switch vdd vss follower
cswitch_bus out_switch 0 20p

* off, filter to bus: in driven from 10 kOhm, out on the bus with a 10 kOhm driver at vref
vforward_source forward_source 0 dc 0.6 ac {forward_ac}
rforward_source forward_source in_forward 10k
xbias_forward vbn_forward vdd vss dac_bias
xforward in_forward out_forward on_low on_high vbn_forward vdd vss follower
rforward_bus vref out_forward 10k
cforward_bus out_forward 0 20p

* off, bus to filter: the bus driver moves out, in held by its 10 kOhm source
rreverse_source vref in_reverse 10k
vreverse_bus reverse_bus 0 dc 0.6 ac {reverse_ac}
rreverse_bus reverse_bus out_reverse 10k
xbias_reverse vbn_reverse vdd vss dac_bias
xreverse in_reverse out_reverse on_low on_high vbn_reverse vdd vss follower
creverse_bus out_reverse 0 20p

* supply current: its own supply, on for 20 us, then off with a 200 ps edge
vmeter vdd_meter 0 {vdd}
vmeter_on meter_on_drive 0 pwl(0 {vdd} 20u {vdd} 20.0002u 0)
vmeter_off meter_off_drive 0 pwl(0 0 20u 0 20.0002u {vdd})
rmeter_on meter_on_drive meter_on 1k
rmeter_off meter_off_drive meter_off 1k
rmeter_source vref in_meter 10k
xbias_meter vbn_meter vdd vss dac_bias
xmeter in_meter out_meter meter_on meter_off vbn_meter vdd_meter vss follower
rmeter_bus vref meter_bus 10k
vmeter_bus meter_bus out_meter 0
cmeter_bus out_meter 0 20p

.control
save vmeter#branch vmeter_bus#branch out_meter in_loop out_loop out_switch xswitch.int in_forward out_forward in_reverse out_reverse

tran 10n 60u
let idd_on = -1
meas tran idd_on avg vmeter#branch from=15u to=20u
let idd_off = -1
meas tran idd_off avg vmeter#branch from=50u to=60u
let out_dc = -1
meas tran out_dc avg v(out_meter) from=15u to=20u
let bus_leak = -1
meas tran bus_leak avg vmeter_bus#branch from=50u to=60u
if idd_on = -1 or idd_off = -1 or out_dc = -1 or bus_leak = -1
  echo follower: supply current measure failed
else
  let idd_on_ua = -idd_on * 1e6
  let idd_off_na = -idd_off * 1e9
  let out_dc_v = out_dc
  let bus_leak_off_na = bus_leak * 1e9
  print idd_on_ua idd_off_na out_dc_v bus_leak_off_na
end

ac dec 50 1k 1g
let closed = v(out_loop) / v(in_loop)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let gain = -999
meas ac gain find vdb(out_loop) at=300k
let drive = -999
meas ac drive find vdb(in_loop) at=300k
let ugb = -1
meas ac ugb when loop_db=0
if gain = -999 or drive = -999 or ugb = -1
  echo follower: gain or loop measure failed
else
  let gain_db_300k = gain - drive
  let ugb_mhz = ugb / 1e6
  print gain_db_300k ugb_mhz
end

* one source at a time, so the copies cannot couple through the enable lines
alterparam loop_ac = 0
alterparam forward_ac = 1
reset
ac lin 3 290k 310k
let leak = -1
meas ac leak find vm(out_forward) at=300k
let source = -1
meas ac source find vm(in_forward) at=300k
if leak <= 0 or source <= 0
  echo follower: filter-to-bus isolation measure failed
else
  let iso_in_to_out_db = -20 * log10(leak / source)
  print iso_in_to_out_db
  echo iso_db = $&iso_in_to_out_db
end

alterparam forward_ac = 0
alterparam reverse_ac = 1
reset
ac lin 3 290k 310k
let leak = -1
meas ac leak find vm(in_reverse) at=300k
let source = -1
meas ac source find vm(out_reverse) at=300k
if leak <= 0 or source <= 0
  echo follower: bus-to-filter isolation measure failed
else
  let iso_out_to_in_db = -20 * log10(leak / source)
  print iso_out_to_in_db
  echo iso_db = $&iso_out_to_in_db
end

alterparam reverse_ac = 0
alterparam switch_ac = 1u
reset
ac lin 1 1k 1k
let ron_ohm = mag(v(out_switch) - v(xswitch.int)) / 1u
print ron_ohm
.endc
.end
