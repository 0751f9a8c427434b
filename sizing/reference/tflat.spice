* ------------------------------------------------------------------------
* tflat.spice : temperature-flat bias reference with 6-bit resistor trim
* ------------------------------------------------------------------------
* The constant-gm core of cgm.spice feeds 5 uA into the output diode, and
* a Vgs/R branch adds about the same current, falling with temperature.
* In that branch m6 carries a copy of the core current, m7 holds its gate
* at Vgs across r3, and the current through m7 is mirrored into the
* output diode by p7 and p8.
*
* Both resistors are trimmed by the same code, with segments of 2^k units
* plus the on resistance of their switches. TRIMk high shorts segment k in
* both strings, so a higher code gives a higher current.

.subckt ref_tflat VDDI VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* pfet mirror
xp1a a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp1b a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp2a a2 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp2b a2 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3a a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3b a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp4a a4 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp4b a4 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1

* pfet cascodes
xc1  vn  vpc a1 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xc2  vp  vpc a2 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xc3  vo  vpc a3 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xc4  vnc vpc a4 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1

* cascode bias
xpb vpc vpc VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xnb vpc vn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xnc vnc vnc VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1

* nfet core, 1:8
xn1  vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2a d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2b d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2c d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2d d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2e d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2f d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2g d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xn2h d2 vn s   VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xk2a vp vnc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1
xk2b vp vnc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1
xk2c vp vnc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1
xk2d vp vnc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1

* Vgs/R branch
xp6a vd6 vp  VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1
xp6b vd6 vp  VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1
xm6a vd6 g6  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xm6b vd6 g6  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xm6c vd6 g6  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xm6d vd6 g6  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xm7a q7  vd6 g6   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xm7b q7  vd6 g6   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xm7c q7  vd6 g6   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xm7d q7  vd6 g6   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xp7  q7  q7  VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp8  vo  q7  VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1

* trimmed core resistor
xtrf1 s tf1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.5
xtrf2 tf1 tf2 VSS sky130_fd_pr__res_high_po w=1.41 l=15.5
xtrf3 tf2 tf3 VSS sky130_fd_pr__res_high_po w=1.41 l=15.5
xtrf4 tf3 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=15.5
xtrt5 t6 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=12.51
xtrt4 t5 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.79
xtrt3 t4 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.43
xtrt2 t3 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=6.69
xtrt1 t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.28
xtrt0 t1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.57
xts5a t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts5b t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts5c t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts5d t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts4a t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts4b t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts4c t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts4d t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts3a t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts3b t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts3c t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts3d t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts2a t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts2b t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts2c t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts2d t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts1a t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts1b t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts1c t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts1d t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts0a t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts0b t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts0c t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts0d t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1

* trimmed Vgs/R resistor
xurf1 g6 uf1 VSS sky130_fd_pr__res_high_po w=1.41 l=82.37
xurf2 uf1 uf2 VSS sky130_fd_pr__res_high_po w=1.41 l=82.37
xurf3 uf2 uf3 VSS sky130_fd_pr__res_high_po w=1.41 l=82.37
xurf4 uf3 u6 VSS sky130_fd_pr__res_high_po w=1.41 l=82.37
xurt5 u6 u5 VSS sky130_fd_pr__res_high_po w=1.41 l=66.53
xurt4 u5 u4 VSS sky130_fd_pr__res_high_po w=1.41 l=32.94
xurt3 u4 u3 VSS sky130_fd_pr__res_high_po w=1.41 l=16.15
xurt2 u3 u2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.76
xurt1 u2 u1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.56
xurt0 u1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1.46
xus5a u6 TRIM5 u5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus5b u6 TRIM5 u5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus4a u5 TRIM4 u4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus4b u5 TRIM4 u4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus3a u4 TRIM3 u3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus3b u4 TRIM3 u3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus2a u3 TRIM2 u2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus2b u3 TRIM2 u2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus1a u2 TRIM1 u1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus1b u2 TRIM1 u1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus0a u1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xus0b u1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1

* output mirror
xd1  vo   vo  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo1  o1   vo  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo2  o2   vo  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo3  o3   vo  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo4  o4   vo  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo5  o5   vo  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xq1  IOUT vnc o1  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq2  IOUT vnc o2  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq3  IOUT vnc o3  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq4  IOUT vnc o4  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq5  IOUT vnc o5  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1

* start-up
* The capacitor lifts x with the VDDI ramp, so the kick starts during the
* ramp instead of waiting for the weak pull-up. The pull-up alone still
* starts the core when VDDI rises slowly.
xu1 x   VSS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1
xu2 x   vn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xu3 vp  x   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xu4 vpc x   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
xu5 VDDI x sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends ref_tflat

* untrimmed form, code 32
.subckt ref_tflat_mid VDDI VSS IOUT
xref VDDI VSS IOUT VSS VSS VSS VSS VSS VDDI ref_tflat
.ends ref_tflat_mid
