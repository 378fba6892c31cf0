Wesbiq bias_dac bench: unit sink current per fine code, device margins, supply current, iref voltage and power-down
.include ../build/netlist/bias_dac.spice

.param vdd=1.2
.param code=4 pd=0
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

vsupply vdd 0 {vdd}
vground vss 0 0

* The chip's reference current, sunk by the macro. Its output runs out of
* compliance near the supply, as in the macro's fixture, because an ideal
* source into the open iref of power-down would drive it to 100 V.
breference vdd reference i = 5u * (1 - exp(-max(v(vdd) - v(reference), 0) / 25m))
rreference vdd reference 20meg
vreference_meter reference iref 0

* the DAC's own supply current
vdac_meter vdd vdd_dac 0

* fine lines from logic through 1 kOhm with 2 ns edges, static at the code
vfine0 fine0_drive 0 dc {vdd*bit(code, 0)} pwl(0 0 1u 0 1.002u {vdd*bit(code, 0)})
vfine1 fine1_drive 0 dc {vdd*bit(code, 1)} pwl(0 0 1u 0 1.002u {vdd*bit(code, 1)})
vfine2 fine2_drive 0 dc {vdd*bit(code, 2)} pwl(0 0 1u 0 1.002u {vdd*bit(code, 2)})
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k

* enable pair from logic through 1 kOhm, static
vdac_on dac_on_drive 0 {vdd*(1 - pd)}
vdac_on_b dac_on_b_drive 0 {vdd*pd}
rdac_on dac_on_drive dac_on 1k
rdac_on_b dac_on_b_drive dac_on_b 1k

xdut iref fine0 fine1 fine2 dac_on dac_on_b vbn vdd_dac vss bias_dac

* OTA tail unit with its drain at 0.2 V
vtail tail 0 0.2
xtail tail vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1 as=0.68p ad=0.48p ps=5.36u pd=2.96u

* unit copy with its drain following vbn, for the current in the diode
ecopy copy_drive 0 vbn 0 1
vcopy copy_drive copy 0
xcopy copy vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1 as=0.68p ad=0.48p ps=5.36u pd=2.96u

* the rest of the OTA sinks (19 units) and the idle follower's sinks (100 units)
vota_tails ota_tails 0 0.2
xota_tails ota_tails vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 m=19 as=0.68p ad=0.48p ps=5.36u pd=2.96u
xfollower_tails vss vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 m=100 as=0.68p ad=0.48p ps=5.36u pd=2.96u

.control
set noaskquit
save vtail#branch vcopy#branch vsupply#branch vdac_meter#branch vreference_meter#branch iref vbn

* Devices that must be saturated. The steering switches MS0 to MS2 and MD0 to
* MD2 are left out, because a switch that is on sits in the linear region.
* PSP names the saturation voltage vdss.
set nmos_devices = ( xmnrefc xmnref xmnbasec xmnbase xmn0c xmn0 xmn1c xmn1 xmn2c xmn2 xmo1 xmo2 )
set pmos_devices = ( xmpd xmpo )

let current = vector(8)
let done = 0
let idd_ua = 0
let v_iref = 0
let i_vbn_code4 = 0
let margin = 1e30
let idd_pd_na = -1e30
let iref_pd_na = -1e30
let vbn_pd_mv = -1e30
let pd_done = 0
set margin_device = none
set margin_code = none
let code = 0

while code < 8
  alterparam code = $&code
  reset
  op
  let i_unit = -i(vtail)*1e6
  let current[code] = i_unit
  echo "i_code$&code = $&i_unit"
  foreach name $nmos_devices
    let device_margin = @n.xdut.{$name}.nsg13_lv_nmos[vds] - @n.xdut.{$name}.nsg13_lv_nmos[vdss]
    if device_margin < margin
      let margin = device_margin
      set margin_device = $name
      set margin_code = "$&code"
    end
  end
  foreach name $pmos_devices
    let device_margin = @n.xdut.{$name}.nsg13_lv_pmos[vds] - @n.xdut.{$name}.nsg13_lv_pmos[vdss]
    if device_margin < margin
      let margin = device_margin
      set margin_device = $name
      set margin_code = "$&code"
    end
  end
  if code = 4
    let idd_ua = -i(vsupply)*1e6
    let v_iref = v(iref)
    let i_vbn_code4 = 2*i(vcopy)*1e6
  end
  let code = code + 1
  let done = done + 1
end

if done < 8
  echo "ERROR: dac bench stopped early"
  quit 1
end

let step_max = 0
let step_min = 1e9
let k = 1
while k < 8
  let step = 100*(current[k]/current[k - 1] - 1)
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let k = k + 1
end
let span = current[7]/current[0]
echo "span = $&span"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "idd_ua = $&idd_ua"
echo "v_iref = $&v_iref"
echo "i_vbn_code4 = $&i_vbn_code4"

* tail unit at code 4 against its share of the reference, 5 uA x 19/38 x 7/5 / 2
let tail_error_pct = 100*(current[4]/1.75 - 1)
echo "tail_error_pct = $&tail_error_pct"

if margin < 1e29
  let margin_mv = margin*1000
  echo "margin_mv = $&margin_mv"
  echo "worst margin: $margin_device at code $margin_code"
else
  echo "ERROR: margin_mv was not measured"
end

* power-down at every code: the DAC's own supply current, the current it
* still sinks from iref, and vbn
alterparam pd = 1
let code = 0
while code < 8
  alterparam code = $&code
  reset
  op
  let idd_code = i(vdac_meter)*1e9
  let iref_code = i(vreference_meter)*1e9
  let vbn_code = v(vbn)*1000
  if idd_code > idd_pd_na
    let idd_pd_na = idd_code
  end
  if iref_code > iref_pd_na
    let iref_pd_na = iref_code
  end
  if vbn_code > vbn_pd_mv
    let vbn_pd_mv = vbn_code
  end
  let code = code + 1
  let pd_done = pd_done + 1
end

if pd_done < 8
  echo "ERROR: dac bench stopped early in power-down"
  quit 1
end
echo "idd_pd_na = $&idd_pd_na"
echo "iref_pd_na = $&iref_pd_na"
echo "vbn_pd_mv = $&vbn_pd_mv"
.endc
.end
