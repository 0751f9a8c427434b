* ------------------------------------------------------------------------
* cgm.spice : constant-gm bias reference with 7-bit resistor trim
* ------------------------------------------------------------------------
* The beta multiplier feeds 7.5 uA into the nfet diode n1 and 5 uA into the
* ratioed branch n2, so the core runs at ln(12) and settles faster than
* with equal branches. Every pfet mirror is cascoded from vpc and the
* ratioed nfet from vnc, so the core current moves little with VDDI.
*
* The cascode of the ratioed nfet and the cascodes of the output each have
* their own bias diode. Neither bias is then loaded by the other's gates,
* and the output bias can sit low enough for IOUT to reach 0.25 V.
*
* The output is a low-voltage cascode mirror. The pfet mirror copies
* 10 uA into the diode side (d, qd) and the five outputs sink five times
* that at IOUT. The diode side is cascoded from vlc as well, so od and o
* sit at the same voltage and the ratio holds while IOUT moves.
*
* The output's own mismatch sigma is 8.4 % at tt, and the lvt pfet mirror
* units p1 to p3 set most of it. Larger units load vp and push the
* start-up past its limit, so they grow only from 6/0.75 to 6.6/0.82. The
* nfet core and the output mirror use the standard nfet, whose threshold
* matches 1.6 times better than the lvt one at the same area. The pfet
* cascodes and k2 are kept small so that vpc and vnc settle in time.
*
* The trim string lies below the source of the ratioed nfet. TRIMk high
* shorts segment k, so a higher code gives a lower resistance and a higher
* current. The code steps the string by 139.0 ohm from 30.50 kohm (code 0)
* to 12.83 kohm (code 127). Segment k is sized so that closing its switch
* (66 ohm at the bottom to 87 ohm at the top at tt) removes exactly 2^k
* steps, which keeps the small segments even although their switch is not
* small against them.

.subckt ref_cgm VDDI VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* pfet mirror
xp1a a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp1b a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp1c a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp2a a2 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp2b a2 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp3a a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp3b a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp3c a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp3d a3 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp4a a4 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp4b a4 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp5a a5 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1
xp5b a5 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.82 nf=1

* pfet cascodes
xc1  vn  vpc a1 VDDI sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 nf=1
xc2  vp  vpc a2 VDDI sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 nf=1
xc3a vo  vpc a3 VDDI sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 nf=1
xc3b vo  vpc a3 VDDI sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 nf=1
xc4  vnc vpc a4 VDDI sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 nf=1
xc5  vlc vpc a5 VDDI sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 nf=1

* cascode biases
xpb vpc vpc VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
xnb vpc vn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xnc vnc vnc VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
xlb vlc vlc VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 nf=1

* nfet core, 1:8
xn1  vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2a d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2b d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2c d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2d d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2e d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2f d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2g d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xn2h d2 vn s   VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
xk2a vp vnc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.5 nf=1
xk2b vp vnc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.5 nf=1

* trimmed resistor
xrf1 s  f1 VSS sky130_fd_pr__res_high_po w=1.41 l=12.33
xrf2 f1 f2 VSS sky130_fd_pr__res_high_po w=1.41 l=12.33
xrf3 f2 f3 VSS sky130_fd_pr__res_high_po w=1.41 l=12.33
xrf4 f3 t7 VSS sky130_fd_pr__res_high_po w=1.41 l=12.33
xrt6 t7 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=37.74
xrt5 t6 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=18.40
xrt4 t5 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=8.74
xrt3 t4 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.90
xrt2 t3 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=1.47
xrt1 t2 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.59
xrt0 t1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.03
xs6a t7 TRIM6 t6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs6b t7 TRIM6 t6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs6c t7 TRIM6 t6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xs6d t7 TRIM6 t6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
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
xd   od   vo  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1
xqd  vo   vlc od  VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1
xo1  o    vo  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1
xo2  o    vo  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1
xo3  o    vo  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1
xo4  o    vo  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1
xo5  o    vo  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1
xq1  IOUT vlc o   VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq2  IOUT vlc o   VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq3  IOUT vlc o   VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq4  IOUT vlc o   VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq5  IOUT vlc o   VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1

* start-up
* The capacitor lifts x with the VDDI ramp, so the kick starts during the
* ramp instead of waiting for the weak pull-up, and u3 and u4 then turn
* the mirror and its cascodes on hard. The pull-up alone still starts the
* core when VDDI rises slowly. The kick strength (u2 to u5) sits near a
* narrow optimum, and a weaker or stronger kick both lengthen the start-up
* at ss, so it must be resized together with the core.
xu1 x   VSS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1
xu2 x   vn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=1
xu3 vp  x   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 nf=1
xu4 vpc x   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1
xu5 VDDI x sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

.ends ref_cgm

* untrimmed form, code 64
.subckt ref_cgm_mid VDDI VSS IOUT
xref VDDI VSS IOUT VSS VSS VSS VSS VSS VSS VDDI ref_cgm
.ends ref_cgm_mid
