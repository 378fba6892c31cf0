Wesbiq cap_array bench: capacitance per state, span, off shares, switch Ron*C, node leakage and precharge levels
.include ../build/netlist/cap_array.spice

.param vdd=1.2
.param state=0 start=0
.func level(k) {state >= k ? vdd : 0}
.func start_level(k) {start >= k ? vdd : 0}
.param pre_dc=0 hold=0

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 0.6

* top held at vref by the probe source
vtop top 0 dc 0.6 ac 1

* switch lines from logic through 1 kOhm with 2 ns edges, static at the state
* in AC; the transient writes the state over the start state at 1 us
vsw1 drive1 0 dc {level(1)} pwl(0 {start_level(1)} 1u {start_level(1)} 1.002u {level(1)})
vsw2 drive2 0 dc {level(2)} pwl(0 {start_level(2)} 1u {start_level(2)} 1.002u {level(2)})
vsw3 drive3 0 dc {level(3)} pwl(0 {start_level(3)} 1u {start_level(3)} 1.002u {level(3)})
vsw4 drive4 0 dc {level(4)} pwl(0 {start_level(4)} 1u {start_level(4)} 1.002u {level(4)})
vsw5 drive5 0 dc {level(5)} pwl(0 {start_level(5)} 1u {start_level(5)} 1.002u {level(5)})
vsw6 drive6 0 dc {level(6)} pwl(0 {start_level(6)} 1u {start_level(6)} 1.002u {level(6)})
vsw7 drive7 0 dc {level(7)} pwl(0 {start_level(7)} 1u {start_level(7)} 1.002u {level(7)})
vsw8 drive8 0 dc {level(8)} pwl(0 {start_level(8)} 1u {start_level(8)} 1.002u {level(8)})
vsw9 drive9 0 dc {level(9)} pwl(0 {start_level(9)} 1u {start_level(9)} 1.002u {level(9)})
vsw10 drive10 0 dc {level(10)} pwl(0 {start_level(10)} 1u {start_level(10)} 1.002u {level(10)})
vsw11 drive11 0 dc {level(11)} pwl(0 {start_level(11)} 1u {start_level(11)} 1.002u {level(11)})
vsw12 drive12 0 dc {level(12)} pwl(0 {start_level(12)} 1u {start_level(12)} 1.002u {level(12)})
vsw13 drive13 0 dc {level(13)} pwl(0 {start_level(13)} 1u {start_level(13)} 1.002u {level(13)})
vsw14 drive14 0 dc {level(14)} pwl(0 {start_level(14)} 1u {start_level(14)} 1.002u {level(14)})
vsw15 drive15 0 dc {level(15)} pwl(0 {start_level(15)} 1u {start_level(15)} 1.002u {level(15)})
vsw16 drive16 0 dc {level(16)} pwl(0 {start_level(16)} 1u {start_level(16)} 1.002u {level(16)})
vsw17 drive17 0 dc {level(17)} pwl(0 {start_level(17)} 1u {start_level(17)} 1.002u {level(17)})
vsw18 drive18 0 dc {level(18)} pwl(0 {start_level(18)} 1u {start_level(18)} 1.002u {level(18)})
vsw19 drive19 0 dc {level(19)} pwl(0 {start_level(19)} 1u {start_level(19)} 1.002u {level(19)})
rsw1 drive1 sw1 1k
rsw2 drive2 sw2 1k
rsw3 drive3 sw3 1k
rsw4 drive4 sw4 1k
rsw5 drive5 sw5 1k
rsw6 drive6 sw6 1k
rsw7 drive7 sw7 1k
rsw8 drive8 sw8 1k
rsw9 drive9 sw9 1k
rsw10 drive10 sw10 1k
rsw11 drive11 sw11 1k
rsw12 drive12 sw12 1k
rsw13 drive13 sw13 1k
rsw14 drive14 sw14 1k
rsw15 drive15 sw15 1k
rsw16 drive16 sw16 1k
rsw17 drive17 sw17 1k
rsw18 drive18 sw18 1k
rsw19 drive19 sw19 1k

* precharge from logic: in AC low, or high with pre_dc; in the transient high
* from 0.5 us until 20 us after the write
vpre pre_drive 0 dc {pre_dc * vdd} pwl(0 0 0.5u 0 0.502u {vdd} 21u {vdd} 21.002u 0)
rpre pre_drive pre 1k

* Plate holders for the AC run after precharge. With hold set, each plate
* is held at holdK through 1 MH, which is open at 100 kHz and up, so the AC
* sees the switches at the levels that the transient left. Without it the
* holder is 1e18 Ohm away. Its coil is then 1 nH, because 1 MH behind 1e18 Ohm
* stalls the transient.
.param hold1=0 hold2=0 hold3=0 hold4=0 hold5=0 hold6=0 hold7=0 hold8=0 hold9=0 hold10=0 hold11=0 hold12=0 hold13=0 hold14=0 hold15=0 hold16=0 hold17=0 hold18=0 hold19=0
vhold1 source1 0 {hold1}
rhold1 source1 choke1 {hold ? 1 : 1e18}
lhold1 choke1 xdut.plate1 {hold ? 1e6 : 1n}
vhold2 source2 0 {hold2}
rhold2 source2 choke2 {hold ? 1 : 1e18}
lhold2 choke2 xdut.plate2 {hold ? 1e6 : 1n}
vhold3 source3 0 {hold3}
rhold3 source3 choke3 {hold ? 1 : 1e18}
lhold3 choke3 xdut.plate3 {hold ? 1e6 : 1n}
vhold4 source4 0 {hold4}
rhold4 source4 choke4 {hold ? 1 : 1e18}
lhold4 choke4 xdut.plate4 {hold ? 1e6 : 1n}
vhold5 source5 0 {hold5}
rhold5 source5 choke5 {hold ? 1 : 1e18}
lhold5 choke5 xdut.plate5 {hold ? 1e6 : 1n}
vhold6 source6 0 {hold6}
rhold6 source6 choke6 {hold ? 1 : 1e18}
lhold6 choke6 xdut.plate6 {hold ? 1e6 : 1n}
vhold7 source7 0 {hold7}
rhold7 source7 choke7 {hold ? 1 : 1e18}
lhold7 choke7 xdut.plate7 {hold ? 1e6 : 1n}
vhold8 source8 0 {hold8}
rhold8 source8 choke8 {hold ? 1 : 1e18}
lhold8 choke8 xdut.plate8 {hold ? 1e6 : 1n}
vhold9 source9 0 {hold9}
rhold9 source9 choke9 {hold ? 1 : 1e18}
lhold9 choke9 xdut.plate9 {hold ? 1e6 : 1n}
vhold10 source10 0 {hold10}
rhold10 source10 choke10 {hold ? 1 : 1e18}
lhold10 choke10 xdut.plate10 {hold ? 1e6 : 1n}
vhold11 source11 0 {hold11}
rhold11 source11 choke11 {hold ? 1 : 1e18}
lhold11 choke11 xdut.plate11 {hold ? 1e6 : 1n}
vhold12 source12 0 {hold12}
rhold12 source12 choke12 {hold ? 1 : 1e18}
lhold12 choke12 xdut.plate12 {hold ? 1e6 : 1n}
vhold13 source13 0 {hold13}
rhold13 source13 choke13 {hold ? 1 : 1e18}
lhold13 choke13 xdut.plate13 {hold ? 1e6 : 1n}
vhold14 source14 0 {hold14}
rhold14 source14 choke14 {hold ? 1 : 1e18}
lhold14 choke14 xdut.plate14 {hold ? 1e6 : 1n}
vhold15 source15 0 {hold15}
rhold15 source15 choke15 {hold ? 1 : 1e18}
lhold15 choke15 xdut.plate15 {hold ? 1e6 : 1n}
vhold16 source16 0 {hold16}
rhold16 source16 choke16 {hold ? 1 : 1e18}
lhold16 choke16 xdut.plate16 {hold ? 1e6 : 1n}
vhold17 source17 0 {hold17}
rhold17 source17 choke17 {hold ? 1 : 1e18}
lhold17 choke17 xdut.plate17 {hold ? 1e6 : 1n}
vhold18 source18 0 {hold18}
rhold18 source18 choke18 {hold ? 1 : 1e18}
lhold18 choke18 xdut.plate18 {hold ? 1e6 : 1n}
vhold19 source19 0 {hold19}
rhold19 source19 choke19 {hold ? 1 : 1e18}
lhold19 choke19 xdut.plate19 {hold ? 1e6 : 1n}

xdut top sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19
+ pre vref vdd vss cap_array

.control
set noaskquit
save vtop#branch vsupply#branch
save v(xdut.pre_gate)
save v(source1) v(source2) v(source3) v(source4) v(source5) v(source6) v(source7) v(source8) v(source9) v(source10) v(source11) v(source12) v(source13) v(source14) v(source15) v(source16) v(source17) v(source18) v(source19)
save v(xdut.plate1) v(xdut.plate2) v(xdut.plate3) v(xdut.plate4) v(xdut.plate5) v(xdut.plate6) v(xdut.plate7) v(xdut.plate8) v(xdut.plate9) v(xdut.plate10) v(xdut.plate11) v(xdut.plate12) v(xdut.plate13) v(xdut.plate14) v(xdut.plate15) v(xdut.plate16) v(xdut.plate17) v(xdut.plate18) v(xdut.plate19)

* Per state: C and G at 100 and 300 kHz, and the admittance at 3 MHz. The
* step in admittance between neighbouring states is one increment with its
* switch on (less the tiny load of the same increment off), which gives that
* increment's Ron*C as a series RC. Running values are made before the first
* analysis so that they live in the const plot and carry across runs.
let w100 = 2*pi*100k
let w300 = 2*pi*300k
let wrc = 2*pi*3meg
let step_min = 1e9
let step_max = 0
let rc_max = 0
let leak_100k = 0
let leak_300k = 0
let g100 = 0
let g300 = 0
let c300 = 0
let yr = 0
let yi = 0
let c_previous = 0
let c_first = 0
let yr_previous = 0
let yi_previous = 0
let state = 0
let done = 0
let dc_low = 10
let dc_high = -10
let pulse_low = 10
let pulse_high = -10
let after_low = 10
let after_high = -10
let peak = -10
let hold_error = 0
let found = 0

while state < 20
  alterparam state = $&state
  reset
  ac lin 3 100k 300k
  let y = -i(vtop)
  let g100 = real(y[0])
  let g300 = real(y[2])
  let c300 = imag(y[2])/w300

  * An off increment's floating plate follows top less its share to ground,
  * so with 1 V on top its share is 1 - Re v(plate) in state 0.
  if state = 0
    let c_first = c300
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      let share = 1 - real(v(xdut.plate$k)[2])
      echo "off_share_inc$k = $&share"
    end
  end

  ac lin 1 3meg 3meg
  let yrc = -i(vtop)
  let yr = real(yrc)
  let yi = imag(yrc)

  let c_pf = c300*1e12
  echo "c_pf_s$&state = $&c_pf"

  if state > 0
    let ratio = c300/c_previous
    if ratio < step_min
      let step_min = ratio
    end
    if ratio > step_max
      let step_max = ratio
    end
    let dr = yr - yr_previous
    let di = yi - yi_previous
    let zr = dr/(dr*dr + di*di)
    let zi = -di/(dr*dr + di*di)
    let rc = -zr/(wrc*zi)
    let rc_ns = rc*1e9
    echo "rc_ns_inc$&state = $&rc_ns"
    if rc > rc_max
      let rc_max = rc
    end
  end
  if state >= 3 & state <= 8
    if g300 > leak_300k
      let leak_300k = g300
    end
  end
  if state >= 12 & state <= 17
    if g100 > leak_100k
      let leak_100k = g100
    end
  end
  let c_previous = c300
  let yr_previous = yr
  let yi_previous = yi
  let state = state + 1
  let done = done + 1
end

if done < 20
  echo "array bench stopped early"
  quit 1
end
let span = c_previous/c_first
echo "span = $&span"
let rc_ns_max = rc_max*1e9
let g_leak_us_100k = leak_100k*1e6
let g_leak_us_300k = leak_300k*1e6
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "rc_ns_max = $&rc_ns_max"
echo "g_leak_us_100k = $&g_leak_us_100k"
echo "g_leak_us_300k = $&g_leak_us_300k"

* Precharge in state 0. First the DC level that the plates reach with pre
* held high for good, where the precharge devices' subthreshold current meets
* the plates' own leakage.
alterparam state = 0
alterparam pre_dc = 1
reset
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let plate_level = v(xdut.plate$k)
  if plate_level < dc_low
    let dc_low = plate_level
  end
  if plate_level > dc_high
    let dc_high = plate_level
  end
end
echo "plate_dc_min_v = $&dc_low"
echo "plate_dc_max_v = $&dc_high"
let peak = dc_high

* Then a write from state 19, every plate at 0 V, to state 0 at 1 us, with
* pre high from 0.5 us until 21 us
alterparam pre_dc = 0
alterparam start = 19
reset
tran 2n 23u 0 10n
let found = 0
let pre_gate_v = -1
meas tran pre_gate_v find v(xdut.pre_gate) at=20u
let pre_rise = -1
meas tran pre_rise trig v(xdut.pre_gate) val=0.06 rise=1 targ v(xdut.pre_gate) val=0.54 rise=1
let pre_fall = -1
meas tran pre_fall trig v(xdut.pre_gate) val=0.54 fall=1 targ v(xdut.pre_gate) val=0.06 fall=1
if pre_gate_v > 0 & pre_rise > 0 & pre_fall > 0
  let found = found + 1
end
echo "pre_gate_v = $&pre_gate_v"
let pre_rise_ns = pre_rise*1e9
let pre_fall_ns = pre_fall*1e9
echo "pre_rise_ns = $&pre_rise_ns"
echo "pre_fall_ns = $&pre_fall_ns"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let at_end = -1
  let after = -1
  meas tran at_end find v(xdut.plate$k) at=21u
  meas tran after find v(xdut.plate$k) at=22.5u
  if at_end > -1 & after > -1
    let found = found + 1
  end
  if at_end < pulse_low
    let pulse_low = at_end
  end
  if at_end > pulse_high
    let pulse_high = at_end
  end
  if after < after_low
    let after_low = after
  end
  if after > after_high
    let after_high = after
  end
  let top_of_run = vecmax(v(xdut.plate$k))
  if top_of_run > peak
    let peak = top_of_run
  end
  alterparam hold$k = $&after
end
if found < 20
  echo "array bench: a precharge measure failed"
  quit 1
end
echo "plate_pulse_min_v = $&pulse_low"
echo "plate_pulse_max_v = $&pulse_high"
echo "plate_after_min_v = $&after_low"
echo "plate_after_max_v = $&after_high"
echo "plate_peak_v = $&peak"

* The off plates' conductance on top right after pre falls: every plate is
* held where the transient left it 1.5 us after the fall, and the AC sees
* the switches there
alterparam start = 0
alterparam hold = 1
reset
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let miss = abs(v(xdut.plate$k) - v(source$k))
  if miss > hold_error
    let hold_error = miss
  end
end
if hold_error > 1m
  echo "array bench: a plate holder missed by $&hold_error V"
  quit 1
end
ac lin 3 100k 300k
let y = -i(vtop)
let g_off_us_100k = real(y[0])*1e6
let g_off_us_300k = real(y[2])*1e6
echo "g_off_us_100k = $&g_off_us_100k"
echo "g_off_us_300k = $&g_off_us_300k"
.endc
.end
