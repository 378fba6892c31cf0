* Slice ratio bench: ota_integrator (four slices) against one ota_quarter, one bias_dac
.include ../build/netlist/ota_integrator.spice
.include ../build/netlist/bias_dac.spice

.param vdd=1.2
.param code=4
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

* supply, reference and input drive
vsupply vdd 0 {vdd}
vref ref 0 0.6
vsig sig 0 dc 0.6 ac 1

* the chip's 5 uA reference from vdd, and the fine code through 1 kOhm
ireference vdd iref 5u
rreference vdd iref 20meg
vfine0 fine0_drive 0 {vdd*bit(code, 0)}
vfine1 fine1_drive 0 {vdd*bit(code, 1)}
vfine2 fine2_drive 0 {vdd*bit(code, 2)}
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
xdac iref fine0 fine1 fine2 vdd 0 vbn vdd 0 bias_dac

* both OTAs on the one vbn, inputs through 100 Ohm, outputs held at vref
rsource_int sig inp_int 100
rinn_int ref inn_int 100
xint inp_int inn_int out_int vbn vdd 0 ota_integrator
vhold_int out_int ref 0

rsource_qtr sig inp_qtr 100
rinn_qtr ref inn_qtr 100
xqtr inp_qtr inn_qtr out_qtr vbn vdd 0 ota_quarter
vhold_qtr out_qtr ref 0

.control
save v(inp_int) v(inn_int) i(vhold_int) v(inp_qtr) v(inn_qtr) i(vhold_qtr)

* A failed analysis leaves the previous plot current, so the ratio is set
* only when the plot just read is the 1 kHz sweep
set gm_ratio = -1e30
ac lin 1 1k 1k
if abs(real(frequency) - 1k) < 0.01
  let gm_int = real(i(vhold_int)/(v(inp_int) - v(inn_int)))
  let gm_qtr = real(i(vhold_qtr)/(v(inp_qtr) - v(inn_qtr)))
  let ratio = gm_int/(4*gm_qtr)
  set gm_ratio = "$&ratio"
  let gm = gm_int*1e6
  echo "gm_us_int = $&gm"
  let gm = gm_qtr*1e6
  echo "gm_us_qtr = $&gm"
end
if $gm_ratio > -1e29
  echo "gm_ratio = $gm_ratio"
else
  echo "ERROR: gm_ratio was not measured"
end
.endc
.end
