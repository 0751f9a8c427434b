* ------------------------------------------------------------------------
* cgm.spice : constant-gm bias reference with 6-bit resistor trim
* ------------------------------------------------------------------------
* The beta multiplier runs at 5 uA a branch. Every pfet mirror is cascoded
* from vpc and the ratioed nfet from vnc, so the core current moves little
* with VDDI. The output mirror copies 10 uA into its diode and sinks five
* times that at IOUT through cascodes on vnc.
*
* The trim string lies below the source of the ratioed nfet. TRIMk high
* shorts segment k, so a higher code gives a lower resistance and a higher
* current. Segment k is 2^k units plus the on resistance of its switch, so
* the steps stay even while the switches come and go.

.subckt ref_cgm VDDI VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* pfet mirror
xp1a a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp1b a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp2a a2 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp2b a2 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3a a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3b a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3c a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3d a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp4a a4 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp4b a4 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1

* pfet cascodes
xc1  vn  vpc a1 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xc2  vp  vpc a2 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xc3a vo  vpc a3 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xc3b vo  vpc a3 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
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

* trimmed resistor
xrf1 s  f1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.97
xrf2 f1 f2 VSS sky130_fd_pr__res_high_po w=1.41 l=15.97
xrf3 f2 f3 VSS sky130_fd_pr__res_high_po w=1.41 l=15.97
xrf4 f3 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=15.97
xrt5 t6 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=13.83
xrt4 t5 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=6.45
xrt3 t4 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.77
xrt2 t3 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=7.36
xrt1 t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.61
xrt0 t1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.74
xs5a t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs5b t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs5c t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs5d t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs4a t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs4b t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs4c t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs4d t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs3a t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs3b t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs3c t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs3d t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs2a t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs2b t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs2c t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs2d t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs1a t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs1b t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs1c t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs1d t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs0a t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs0b t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs0c t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs0d t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1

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

.ends ref_cgm

* untrimmed form, code 32
.subckt ref_cgm_mid VDDI VSS IOUT
xref VDDI VSS IOUT VSS VSS VSS VSS VSS VDDI ref_cgm
.ends ref_cgm_mid
