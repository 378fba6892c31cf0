v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -230 0 0 {name=p1 lab=on}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=on_b}
C {iopin.sym} -400 -170 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=b}
C {iopin.sym} -400 -110 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 -80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p7 lab=vss}
T {filter side} -40 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=mid}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=on}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=vss}
T {4u/0.5u: the long channel keeps Vth low
for 0.48 V of drive at ss_cold, where a
to b is 7.2 kOhm} -60 -254 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MPA l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=a}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=mid}
C {lab_pin.sym} -20 50 0 0 {name=l7 lab=on_b}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=vdd}
T {4u/0.3u: passes levels near vdd} -60 -26 0 0 0.22 0.22 {}
T {bus side} 360 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 420 -120 0 1 {name=l10 lab=b}
C {lab_pin.sym} 380 -150 0 0 {name=l11 lab=on}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=vss}
T {same as MNA} 340 -226 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MPB l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 20 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 420 80 0 1 {name=l14 lab=b}
C {lab_pin.sym} 380 50 0 0 {name=l15 lab=on_b}
C {lab_pin.sym} 420 50 0 1 {name=l16 lab=vdd}
T {same as MPA} 340 -26 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNSHUNT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 220 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 220 280 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 180 250 0 0 {name=l19 lab=on_b}
C {lab_pin.sym} 220 250 0 1 {name=l20 lab=vss}
T {2u/0.5u holds mid at vref when off, so
what leaks through MNB or MPB never
reaches a} 140 146 0 0 0.22 0.22 {}
T {wire loads, estimated} 560 120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=CW_MID model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 600 280 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 250 0 0 {name=CW_A_MID model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 760 220 0 1 {name=l23 lab=a}
C {lab_pin.sym} 760 280 0 1 {name=l24 lab=mid}
T {across each gate} 700 174 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cpara.sym} 920 250 0 0 {name=CW_MID_B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l25 lab=mid}
C {lab_pin.sym} 920 280 0 1 {name=l26 lab=b}
