Wesbiq cap_array bench: capacitance per state, span, off shares, switch Ron*C and node leakage
.include ../build/netlist/cap_array.spice

.param vdd=1.2
.param state=0
.func level(k) {state >= k ? vdd : 0}

vsupply vdd 0 {vdd}
vground vss 0 0

* top held at vref by the probe source
vtop top 0 dc 0.6 ac 1

* switch lines from logic through 1 kOhm with 2 ns edges, static at the state
vsw1 drive1 0 dc {level(1)} pwl(0 0 1u 0 1.002u {level(1)})
vsw2 drive2 0 dc {level(2)} pwl(0 0 1u 0 1.002u {level(2)})
vsw3 drive3 0 dc {level(3)} pwl(0 0 1u 0 1.002u {level(3)})
vsw4 drive4 0 dc {level(4)} pwl(0 0 1u 0 1.002u {level(4)})
vsw5 drive5 0 dc {level(5)} pwl(0 0 1u 0 1.002u {level(5)})
vsw6 drive6 0 dc {level(6)} pwl(0 0 1u 0 1.002u {level(6)})
vsw7 drive7 0 dc {level(7)} pwl(0 0 1u 0 1.002u {level(7)})
vsw8 drive8 0 dc {level(8)} pwl(0 0 1u 0 1.002u {level(8)})
vsw9 drive9 0 dc {level(9)} pwl(0 0 1u 0 1.002u {level(9)})
vsw10 drive10 0 dc {level(10)} pwl(0 0 1u 0 1.002u {level(10)})
vsw11 drive11 0 dc {level(11)} pwl(0 0 1u 0 1.002u {level(11)})
vsw12 drive12 0 dc {level(12)} pwl(0 0 1u 0 1.002u {level(12)})
vsw13 drive13 0 dc {level(13)} pwl(0 0 1u 0 1.002u {level(13)})
vsw14 drive14 0 dc {level(14)} pwl(0 0 1u 0 1.002u {level(14)})
vsw15 drive15 0 dc {level(15)} pwl(0 0 1u 0 1.002u {level(15)})
vsw16 drive16 0 dc {level(16)} pwl(0 0 1u 0 1.002u {level(16)})
vsw17 drive17 0 dc {level(17)} pwl(0 0 1u 0 1.002u {level(17)})
vsw18 drive18 0 dc {level(18)} pwl(0 0 1u 0 1.002u {level(18)})
vsw19 drive19 0 dc {level(19)} pwl(0 0 1u 0 1.002u {level(19)})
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

* precharge off, from logic
vpre pre_drive 0 0
rpre pre_drive pre 1k

xdut top sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19
+ pre vdd vss cap_array

.control
set noaskquit
save vtop#branch vsupply#branch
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
.endc
.end
