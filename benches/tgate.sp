Wesbiq tgate bench: on resistance and off isolation of the test input switch
.include ../build/netlist/tgate.spice

.param vdd=1.2
.param bus_select=1 bus_ac=1 filter_ac=0

vsupply vdd 0 {vdd}
vground vss 0 0

* reference from a low-impedance buffer
vreference vref_source 0 0.6
rreference vref_source vref 50

* enables from logic gates, 1 kOhm output
von_high on_high_drive 0 {vdd}
von_low on_low_drive 0 0
ron_high on_high_drive on_high 1k
ron_low on_low_drive on_low 1k

* on resistance at mid-rail, 10 mV across the switch
vron_a ron_a 0 0.605
vron_b ron_b 0 0.595
xon ron_a ron_b on_high on_low vref vdd vss tgate

* bus to filter, switch off: b driven hard at vss, vref or vdd (bus_select
* 0, 1, 2), a held by the 10 kOhm input source and the filter input
vbus bus 0 dc {bus_select == 2 ? vdd : 0.6 * bus_select} ac {bus_ac}
vhold_a hold_a 0 0.6
rhold_a hold_a a_held 10k
ca_held a_held 0 0.5p
xbus_to_filter a_held bus on_low on_high vref vdd vss tgate

* filter to bus, switch off: a driven from 10 kOhm, b on the 20 pF bus line
* with a 10 kOhm bus driver at vref
vfilter filter 0 dc 0.6 ac {filter_ac}
rfilter filter a_driven 10k
vbus_driver bus_driver 0 0.6
rbus_driver bus_driver b_loaded 10k
cb_loaded b_loaded 0 20p
xfilter_to_bus a_driven b_loaded on_low on_high vref vdd vss tgate

.control
save vron_a#branch vbus#branch a_held bus a_driven b_loaded

op
let ron_kohm = 0.01 / abs(vron_a#branch) / 1000
print ron_kohm

* each bus level moves the operating point, so take the AC at each one
foreach level 0 1 2
  alterparam bus_select = $level
  reset
  op
  let bus_current_na = vbus#branch * 1e9
  set bus_current = "$&bus_current_na"
  ac lin 3 290k 310k
  let leak = -1
  meas ac leak find vm(a_held) at=300k
  let drive = -1
  meas ac drive find vm(bus) at=300k
  if leak <= 0 or drive <= 0
    echo tgate: isolation measure failed at bus level $level
  else
    let isolation = -20 * log10(leak / drive)
    if $level = 0
      echo iso_vss_db = $&isolation
      echo bus_vss_leak_na = $bus_current
    end
    if $level = 1
      echo iso_vref_db = $&isolation
      echo bus_vref_leak_na = $bus_current
    end
    if $level = 2
      echo iso_vdd_db = $&isolation
      echo bus_vdd_leak_na = $bus_current
    end
  end
end

alterparam bus_select = 1
alterparam bus_ac = 0
alterparam filter_ac = 1
reset
ac lin 3 290k 310k
let through = -1
meas ac through find vm(b_loaded) at=300k
let source = -1
meas ac source find vm(a_driven) at=300k
if through <= 0 or source <= 0
  echo tgate: filter-to-bus measure failed
else
  let iso_a_to_b_db = -20 * log10(through / source)
  print iso_a_to_b_db
end
.endc
.end
