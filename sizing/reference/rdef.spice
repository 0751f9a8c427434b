* ------------------------------------------------------------------------
* rdef.spice : resistor-defined bias reference with 7-bit resistor trim
* ------------------------------------------------------------------------
* The pfet diode and the trimmed resistor set (VDDI - Vsg)/R, about 10 uA.
* A copy feeds the output diode, and IOUT sinks five times that. The
* reference has a single operating point, so it needs no start-up device.
*
* TRIMk high shorts segment k, so a higher code gives a lower resistance
* and a higher current. Segment k is 2^k units plus the on resistance of
* its switch.

.subckt ref_rdef VDDI VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* pfet diode and copy
xp1a vp vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp1b vp vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3a vo vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
xp3b vo vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1

* trimmed resistor
xtrf1 vp tf1 VSS sky130_fd_pr__res_high_po w=1.41 l=43.43
xtrf2 tf1 tf2 VSS sky130_fd_pr__res_high_po w=1.41 l=43.43
xtrf3 tf2 tf3 VSS sky130_fd_pr__res_high_po w=1.41 l=43.43
xtrf4 tf3 t7 VSS sky130_fd_pr__res_high_po w=1.41 l=43.43
xtrt6 t7 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=90.9
xtrt5 t6 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.13
xtrt4 t5 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=22.25
xtrt3 t4 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.81
xtrt2 t3 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.08
xtrt1 t2 t1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.22
xtrt0 t1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.84
xts6a t7 TRIM6 t6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts6b t7 TRIM6 t6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts5a t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts5b t6 TRIM5 t5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts4a t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts4b t5 TRIM4 t4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts3a t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts3b t4 TRIM3 t3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts2a t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts2b t3 TRIM2 t2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts1a t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts1b t2 TRIM1 t1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts0a t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
xts0b t1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1

* output mirror
xd1 vo   vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo1 IOUT vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo2 IOUT vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo3 IOUT vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo4 IOUT vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1
xo5 IOUT vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1

.ends ref_rdef

* untrimmed form, code 64
.subckt ref_rdef_mid VDDI VSS IOUT
xref VDDI VSS IOUT VSS VSS VSS VSS VSS VSS VDDI ref_rdef
.ends ref_rdef_mid
