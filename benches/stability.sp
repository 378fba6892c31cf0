Wesbiq stability bench: loop gain and phase margin of the test follower into 20 pF
.include ../build/netlist/follower.spice

.param vdd=1.2

vsupply vdd 0 {vdd}
vground vss 0 0

* bias diode of two DAC units at 3.5 uA
ibias vdd vbn 3.5u
rbias vdd vbn 100meg
xunit1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit2 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
save in out

* The feedback gate is wired to out inside the cell, so the loop cannot be
* opened from here. For a unity-feedback loop the closed-loop response H
* gives the loop gain as T = H / (1 - H).
ac dec 50 1k 1g
let closed = v(out) / v(in)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

let ugb = -1
meas ac ugb when loop_db=0
let phase = -999
meas ac phase find loop_phase when loop_db=0
let crossing = -1
meas ac crossing when loop_phase=-180
if ugb = -1 or phase = -999
  echo stability: unity-gain crossing not found
else
  let phase_margin_deg = 180 + phase
  let ugb_mhz = ugb / 1e6
  print phase_margin_deg ugb_mhz
  if crossing > 0
    let margin = -999
    meas ac margin find loop_db at=crossing
    let gain_margin_db = -margin
    print gain_margin_db
  end
end
.endc
.end
