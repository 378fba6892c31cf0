* Wesbiq bench fixture: supplies, reference, input source, code pins and loads

.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

.param coarse=4 fine=4 coarse_start=4 fine_start=4 tcode=1u
.param coarse_next=4 fine_next=4 tnext=1 coarse_last=4 fine_last=4 tlast=1.5
.param precharge=0 tprecharge=1u again=0 tagain=1 tthird=1.5 thold=20u
.param in_en=0 out_en=0
.param pd=0 pd_start=0 tpd=1 tpd_end=2
.param amp=0 ftone=300k tone_at=0
.param bus_select=1 bus_ac=0 bus_ohms=1meg in_ac=1

* supplies and reference; vmacro carries the macro's own supply current
vsupply supply 0 {vdd}
vmacro supply vdd 0
vground vss 0 0
vreference vref_source 0 0.6
rreference vref_source vref 50

* The chip's reference current, sunk by the macro. Its output runs out of
* compliance near the supply, so that an open iref in power-down rises to
* the supply and no further.
breference supply iref i = 5u * (1 - exp(-max(v(supply) - v(iref), 0) / 25m))
rreference_out supply iref 20meg

* input from a 10 kOhm source
vsignal signal 0 dc 0.6 ac {in_ac} sin(0.6 {amp} {ftone} {tone_at})
rsignal signal vin 10k

* code pins, driven from logic through 1 kOhm with 2 ns edges: the start
* code, then up to three writes at tcode, tnext and tlast
vcoarse0 coarse0_drive 0 pwl(0 {vdd*bit(coarse_start, 0)} {tcode} {vdd*bit(coarse_start, 0)} {tcode+2n} {vdd*bit(coarse, 0)}
+ {tnext} {vdd*bit(coarse, 0)} {tnext+2n} {vdd*bit(coarse_next, 0)} {tlast} {vdd*bit(coarse_next, 0)} {tlast+2n} {vdd*bit(coarse_last, 0)})
vcoarse1 coarse1_drive 0 pwl(0 {vdd*bit(coarse_start, 1)} {tcode} {vdd*bit(coarse_start, 1)} {tcode+2n} {vdd*bit(coarse, 1)}
+ {tnext} {vdd*bit(coarse, 1)} {tnext+2n} {vdd*bit(coarse_next, 1)} {tlast} {vdd*bit(coarse_next, 1)} {tlast+2n} {vdd*bit(coarse_last, 1)})
vcoarse2 coarse2_drive 0 pwl(0 {vdd*bit(coarse_start, 2)} {tcode} {vdd*bit(coarse_start, 2)} {tcode+2n} {vdd*bit(coarse, 2)}
+ {tnext} {vdd*bit(coarse, 2)} {tnext+2n} {vdd*bit(coarse_next, 2)} {tlast} {vdd*bit(coarse_next, 2)} {tlast+2n} {vdd*bit(coarse_last, 2)})
vcoarse3 coarse3_drive 0 pwl(0 {vdd*bit(coarse_start, 3)} {tcode} {vdd*bit(coarse_start, 3)} {tcode+2n} {vdd*bit(coarse, 3)}
+ {tnext} {vdd*bit(coarse, 3)} {tnext+2n} {vdd*bit(coarse_next, 3)} {tlast} {vdd*bit(coarse_next, 3)} {tlast+2n} {vdd*bit(coarse_last, 3)})
vcoarse4 coarse4_drive 0 pwl(0 {vdd*bit(coarse_start, 4)} {tcode} {vdd*bit(coarse_start, 4)} {tcode+2n} {vdd*bit(coarse, 4)}
+ {tnext} {vdd*bit(coarse, 4)} {tnext+2n} {vdd*bit(coarse_next, 4)} {tlast} {vdd*bit(coarse_next, 4)} {tlast+2n} {vdd*bit(coarse_last, 4)})
vfine0 fine0_drive 0 pwl(0 {vdd*bit(fine_start, 0)} {tcode} {vdd*bit(fine_start, 0)} {tcode+2n} {vdd*bit(fine, 0)}
+ {tnext} {vdd*bit(fine, 0)} {tnext+2n} {vdd*bit(fine_next, 0)} {tlast} {vdd*bit(fine_next, 0)} {tlast+2n} {vdd*bit(fine_last, 0)})
vfine1 fine1_drive 0 pwl(0 {vdd*bit(fine_start, 1)} {tcode} {vdd*bit(fine_start, 1)} {tcode+2n} {vdd*bit(fine, 1)}
+ {tnext} {vdd*bit(fine, 1)} {tnext+2n} {vdd*bit(fine_next, 1)} {tlast} {vdd*bit(fine_next, 1)} {tlast+2n} {vdd*bit(fine_last, 1)})
vfine2 fine2_drive 0 pwl(0 {vdd*bit(fine_start, 2)} {tcode} {vdd*bit(fine_start, 2)} {tcode+2n} {vdd*bit(fine, 2)}
+ {tnext} {vdd*bit(fine, 2)} {tnext+2n} {vdd*bit(fine_next, 2)} {tlast} {vdd*bit(fine_next, 2)} {tlast+2n} {vdd*bit(fine_last, 2)})
vin_en in_en_drive 0 {vdd*in_en}
vout_en out_en_drive 0 {vdd*out_en}
rcoarse0 coarse0_drive coarse0 1k
rcoarse1 coarse1_drive coarse1 1k
rcoarse2 coarse2_drive coarse2 1k
rcoarse3 coarse3_drive coarse3 1k
rcoarse4 coarse4_drive coarse4 1k
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
rin_en in_en_drive atb_in_en 1k
rout_en out_en_drive atb_out_en 1k

* precharge from logic: with precharge set, high from the start until
* tprecharge; with again set, high for thold from tagain and from tthird
vprecharge precharge_drive 0 pwl(0 {vdd * precharge} {tprecharge} {vdd * precharge} {tprecharge + 2n} 0
+ {tagain} 0 {tagain + 2n} {vdd * again} {tagain + thold} {vdd * again} {tagain + thold + 2n} 0
+ {tthird} 0 {tthird + 2n} {vdd * again} {tthird + thold} {vdd * again} {tthird + thold + 2n} 0)
rprecharge precharge_drive precharge 1k

* power-down from logic: with pd set, high from tpd until tpd_end, and with
* pd_start set, high from the start as well
vpd pd_drive 0 pwl(0 {vdd * pd_start} {tpd} {vdd * pd_start} {tpd + 2n} {vdd * pd} {tpd_end} {vdd * pd}
+ {tpd_end + 2n} 0)
rpd pd_drive pd 1k

* loads: the next stage on vout, and 20 pF bus lines held by the bus keeper
* at vss, vref or vdd (bus_select 0, 1, 2), or driven through bus_ohms
cvout vout 0 1p
vbus bus_keeper 0 dc {bus_select == 2 ? vdd : 0.6 * bus_select} ac {bus_ac}
catb_in atb_in 0 20p
ratb_in atb_in bus_keeper {bus_ohms}
catb_out atb_out 0 20p
ratb_out atb_out bus_keeper {bus_ohms}

xdut vdd vss vin vout vref iref coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2
+ atb_in_en atb_out_en atb_in atb_out precharge pd wesbiq
