v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_lvt: comparator of ref_r01 (lvt input preamp, common mode 0.95-1.2 V)} -40 -760 0 0 0.5 0.5 {}
T {preamp (tail on en = rwl, triode pfet loads) -> NMOS StrongARM on sae -> NAND SR latch -> t, tb} -40 -720 0 0 0.35 0.35 {}
T {t = 1 when inn (data line) < inp (reference); sizes in agquar/design/sizes.yaml, section cmp_lvt} -40 -690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 380 0 0 {name=MPT L=\{cmp_lvt.l_pt\} W=\{cmp_lvt.w_pt\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=lb1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 120 0 0 {name=MI1 L=\{cmp_lvt.l_in\} W=\{cmp_lvt.w_in\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 120 0 1 {name=lb2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 120 0 0 {name=MI2 L=\{cmp_lvt.l_in\} W=\{cmp_lvt.w_in\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 120 0 1 {name=lb3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -420 0 0 {name=MRL1 L=\{cmp_lvt.l_rl\} W=\{cmp_lvt.w_rl\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -420 0 1 {name=lb4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -420 0 0 {name=MRL2 L=\{cmp_lvt.l_rl\} W=\{cmp_lvt.w_rl\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -420 0 1 {name=lb5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 380 0 0 {name=MH1 L=\{cmp_lvt.l_h\} W=\{cmp_lvt.w_h\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 380 0 1 {name=lb6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 380 0 0 {name=MH2 L=\{cmp_lvt.l_h\} W=\{cmp_lvt.w_h\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 380 0 1 {name=lb7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 380 0 0 {name=MLT L=\{cmp_lvt.l_lt\} W=\{cmp_lvt.w_lt\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 380 0 1 {name=lb8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 120 0 0 {name=ML1 L=\{cmp_lvt.l_l\} W=\{cmp_lvt.w_l\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 120 0 1 {name=lb9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=ML2 L=\{cmp_lvt.l_l\} W=\{cmp_lvt.w_l\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=lb10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -160 0 0 {name=MC1 L=\{cmp_lvt.l_cn\} W=\{cmp_lvt.w_cn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -160 0 1 {name=lb11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -160 0 0 {name=MC2 L=\{cmp_lvt.l_cn\} W=\{cmp_lvt.w_cn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -160 0 1 {name=lb12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -420 0 0 {name=MC3 L=\{cmp_lvt.l_cp\} W=\{cmp_lvt.w_cp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -420 0 1 {name=lb13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -420 0 0 {name=MC4 L=\{cmp_lvt.l_cp\} W=\{cmp_lvt.w_cp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -420 0 1 {name=lb14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -420 0 0 {name=MR1 L=\{cmp_lvt.l_rs\} W=\{cmp_lvt.w_rs\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -420 0 1 {name=lb15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -420 0 0 {name=MR2 L=\{cmp_lvt.l_rs\} W=\{cmp_lvt.w_rs\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -420 0 1 {name=lb16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -160 0 0 {name=MR3 L=\{cmp_lvt.l_rs\} W=\{cmp_lvt.w_rs\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 -160 0 1 {name=lb17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -160 0 0 {name=MR4 L=\{cmp_lvt.l_rs\} W=\{cmp_lvt.w_rs\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -160 0 1 {name=lb18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -420 0 0 {name=MS1 L=\{cmp_lvt.l_sp\} W=\{cmp_lvt.w_sp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -420 0 1 {name=lb19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -420 0 0 {name=MS2 L=\{cmp_lvt.l_sf\} W=\{cmp_lvt.w_sf\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -420 0 1 {name=lb20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -160 0 0 {name=MS3 L=\{cmp_lvt.l_sn\} W=\{cmp_lvt.w_sn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 -160 0 1 {name=lb21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 120 0 0 {name=MS4 L=\{cmp_lvt.l_sn\} W=\{cmp_lvt.w_sn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 120 0 1 {name=lb22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -420 0 0 {name=MS5 L=\{cmp_lvt.l_sp\} W=\{cmp_lvt.w_sp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 -420 0 1 {name=lb23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -420 0 0 {name=MS6 L=\{cmp_lvt.l_sf\} W=\{cmp_lvt.w_sf\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -420 0 1 {name=lb24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 -160 0 0 {name=MS7 L=\{cmp_lvt.l_sn\} W=\{cmp_lvt.w_sn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 -160 0 1 {name=lb25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 120 0 0 {name=MS8 L=\{cmp_lvt.l_sn\} W=\{cmp_lvt.w_sn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3260 120 0 1 {name=lb26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -420 0 0 {name=MO1 L=\{cmp_lvt.l_op\} W=\{cmp_lvt.w_op\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3500 -420 0 1 {name=lb27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 120 0 0 {name=MO2 L=\{cmp_lvt.l_on\} W=\{cmp_lvt.w_on\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 120 0 1 {name=lb28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -420 0 0 {name=MO3 L=\{cmp_lvt.l_op\} W=\{cmp_lvt.w_op\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3740 -420 0 1 {name=lb29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 120 0 0 {name=MO4 L=\{cmp_lvt.l_on\} W=\{cmp_lvt.w_on\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3860 120 0 1 {name=lb30 sig_type=std_logic lab=vss}
N 20 350 20 200 {lab=ptail}
N 140 150 140 200 {lab=ptail}
N 260 150 260 200 {lab=ptail}
N 20 200 140 200 {lab=ptail}
N 140 200 260 200 {lab=ptail}
N -20 380 -20 300 {lab=en}
N 20 410 20 480 {lab=vss}
N 340 -420 340 480 {lab=vss}
N 460 -420 460 480 {lab=vss}
N 620 350 620 480 {lab=vss}
N 620 410 620 480 {lab=vss}
N 740 350 740 480 {lab=vss}
N 740 410 740 480 {lab=vss}
N 980 410 980 480 {lab=vss}
N 2780 150 2780 480 {lab=vss}
N 3260 150 3260 480 {lab=vss}
N 3620 150 3620 480 {lab=vss}
N 3860 150 3860 480 {lab=vss}
N 20 480 340 480 {lab=vss}
N 340 480 460 480 {lab=vss}
N 460 480 620 480 {lab=vss}
N 620 480 740 480 {lab=vss}
N 740 480 980 480 {lab=vss}
N 980 480 2780 480 {lab=vss}
N 2780 480 3260 480 {lab=vss}
N 3260 480 3620 480 {lab=vss}
N 3620 480 3860 480 {lab=vss}
N 140 90 140 -300 {lab=an}
N 380 -390 380 -300 {lab=an}
N 580 380 580 -300 {lab=an}
N 1180 120 1180 -300 {lab=an}
N 140 -300 380 -300 {lab=an}
N 380 -300 580 -300 {lab=an}
N 580 -300 1180 -300 {lab=an}
N 100 120 100 220 {lab=inp}
N 260 90 260 -315 {lab=ap}
N 500 -390 500 -315 {lab=ap}
N 700 380 700 -315 {lab=ap}
N 1060 120 1060 -315 {lab=ap}
N 260 -315 500 -315 {lab=ap}
N 500 -315 700 -315 {lab=ap}
N 700 -315 1060 -315 {lab=ap}
N 220 120 220 240 {lab=inn}
N 380 -450 380 -520 {lab=vdd}
N 500 -450 500 -520 {lab=vdd}
N 1580 -450 1580 -520 {lab=vdd}
N 1700 -450 1700 -520 {lab=vdd}
N 1820 -450 1820 -520 {lab=vdd}
N 1940 -450 1940 -520 {lab=vdd}
N 2060 -190 2060 -520 {lab=vdd}
N 2180 -190 2180 -520 {lab=vdd}
N 2420 -450 2420 -520 {lab=vdd}
N 2540 -450 2540 -520 {lab=vdd}
N 2900 -450 2900 -520 {lab=vdd}
N 3020 -450 3020 -520 {lab=vdd}
N 3500 -450 3500 -520 {lab=vdd}
N 3740 -450 3740 -520 {lab=vdd}
N 380 -520 500 -520 {lab=vdd}
N 500 -520 1580 -520 {lab=vdd}
N 1580 -520 1700 -520 {lab=vdd}
N 1700 -520 1820 -520 {lab=vdd}
N 1820 -520 1940 -520 {lab=vdd}
N 1940 -520 2060 -520 {lab=vdd}
N 2060 -520 2180 -520 {lab=vdd}
N 2180 -520 2420 -520 {lab=vdd}
N 2420 -520 2540 -520 {lab=vdd}
N 2540 -520 2900 -520 {lab=vdd}
N 2900 -520 3020 -520 {lab=vdd}
N 3020 -520 3500 -520 {lab=vdd}
N 3500 -520 3740 -520 {lab=vdd}
N 980 350 980 260 {lab=ltail}
N 1100 150 1100 260 {lab=ltail}
N 1220 150 1220 260 {lab=ltail}
N 980 260 1100 260 {lab=ltail}
N 1100 260 1220 260 {lab=ltail}
N 940 380 940 -360 {lab=sae}
N 1780 -420 1780 -360 {lab=sae}
N 1900 -420 1900 -360 {lab=sae}
N 2020 -160 2020 -360 {lab=sae}
N 2140 -160 2140 -360 {lab=sae}
N 940 -360 1780 -360 {lab=sae}
N 1780 -360 1900 -360 {lab=sae}
N 1900 -360 2020 -360 {lab=sae}
N 2020 -360 2140 -360 {lab=sae}
N 1100 90 1100 -40 {lab=dp}
N 1340 -130 1340 -40 {lab=dp}
N 2060 -130 2060 -40 {lab=dp}
N 1100 -40 1340 -40 {lab=dp}
N 1340 -40 2060 -40 {lab=dp}
N 1220 90 1220 -20 {lab=dn}
N 1460 -130 1460 -20 {lab=dn}
N 2180 -130 2180 -20 {lab=dn}
N 1220 -20 1460 -20 {lab=dn}
N 1460 -20 2180 -20 {lab=dn}
N 1340 -190 1340 -250 {lab=lp}
N 1420 -160 1420 -250 {lab=lp}
N 1580 -390 1580 -250 {lab=lp}
N 1660 -420 1660 -250 {lab=lp}
N 1820 -390 1820 -250 {lab=lp}
N 2380 -420 2380 -250 {lab=lp}
N 2620 -160 2620 -250 {lab=lp}
N 1340 -250 1420 -250 {lab=lp}
N 1420 -250 1580 -250 {lab=lp}
N 1580 -250 1660 -250 {lab=lp}
N 1660 -250 1820 -250 {lab=lp}
N 1820 -250 2380 -250 {lab=lp}
N 2380 -250 2620 -250 {lab=lp}
N 1300 -160 1300 -270 {lab=ln}
N 1460 -190 1460 -270 {lab=ln}
N 1540 -420 1540 -270 {lab=ln}
N 1700 -390 1700 -270 {lab=ln}
N 1940 -390 1940 -270 {lab=ln}
N 2860 -420 2860 -270 {lab=ln}
N 3100 -160 3100 -270 {lab=ln}
N 1300 -270 1460 -270 {lab=ln}
N 1460 -270 1540 -270 {lab=ln}
N 1540 -270 1700 -270 {lab=ln}
N 1700 -270 1940 -270 {lab=ln}
N 1940 -270 2860 -270 {lab=ln}
N 2860 -270 3100 -270 {lab=ln}
N 2420 -390 2420 -330 {lab=x}
N 2540 -390 2540 -330 {lab=x}
N 2660 -190 2660 -330 {lab=x}
N 2980 -420 2980 -330 {lab=x}
N 3220 120 3220 -330 {lab=x}
N 3700 -420 3700 -330 {lab=x}
N 3820 120 3820 -330 {lab=x}
N 2420 -330 2540 -330 {lab=x}
N 2540 -330 2660 -330 {lab=x}
N 2660 -330 2980 -330 {lab=x}
N 2980 -330 3220 -330 {lab=x}
N 3220 -330 3700 -330 {lab=x}
N 3700 -330 3820 -330 {lab=x}
N 2500 -420 2500 -345 {lab=xb}
N 2740 120 2740 -345 {lab=xb}
N 2900 -390 2900 -345 {lab=xb}
N 3020 -390 3020 -345 {lab=xb}
N 3140 -190 3140 -345 {lab=xb}
N 3460 -420 3460 -345 {lab=xb}
N 3580 120 3580 -345 {lab=xb}
N 2500 -345 2740 -345 {lab=xb}
N 2740 -345 2900 -345 {lab=xb}
N 2900 -345 3020 -345 {lab=xb}
N 3020 -345 3140 -345 {lab=xb}
N 3140 -345 3460 -345 {lab=xb}
N 3460 -345 3580 -345 {lab=xb}
N 2660 -130 2660 -60 {lab=xm}
N 2780 90 2780 -60 {lab=xm}
N 2660 -60 2780 -60 {lab=xm}
N 3140 -130 3140 -80 {lab=xbm}
N 3260 90 3260 -80 {lab=xbm}
N 3140 -80 3260 -80 {lab=xbm}
N 3500 -390 3500 -100 {lab=t}
N 3620 90 3620 -100 {lab=t}
N 3500 -100 3620 -100 {lab=t}
N 3740 -390 3740 -120 {lab=tb}
N 3860 90 3860 -120 {lab=tb}
N 3740 -120 3860 -120 {lab=tb}
N 320 -520 380 -520 {lab=vdd}
C {iopin.sym} 320 -520 0 0 {name=p1 lab=vdd}
N -40 480 20 480 {lab=vss}
C {iopin.sym} -40 480 0 0 {name=p2 lab=vss}
N -80 300 -20 300 {lab=en}
C {ipin.sym} -80 300 0 0 {name=p3 lab=en}
N 880 -360 940 -360 {lab=sae}
C {ipin.sym} 880 -360 0 0 {name=p4 lab=sae}
N 40 220 100 220 {lab=inp}
C {ipin.sym} 40 220 0 0 {name=p5 lab=inp}
N 160 240 220 240 {lab=inn}
C {ipin.sym} 160 240 0 0 {name=p6 lab=inn}
N 3440 -100 3500 -100 {lab=t}
C {opin.sym} 3440 -100 0 0 {name=p7 lab=t}
N 3680 -120 3740 -120 {lab=tb}
C {opin.sym} 3680 -120 0 0 {name=p8 lab=tb}
N -30 200 20 200 {lab=ptail}
C {lab_pin.sym} -30 200 0 0 {name=ln_ptail sig_type=std_logic lab=ptail}
N 90 -300 140 -300 {lab=an}
C {lab_pin.sym} 90 -300 0 0 {name=ln_an sig_type=std_logic lab=an}
N 210 -315 260 -315 {lab=ap}
C {lab_pin.sym} 210 -315 0 0 {name=ln_ap sig_type=std_logic lab=ap}
N 930 260 980 260 {lab=ltail}
C {lab_pin.sym} 930 260 0 0 {name=ln_ltail sig_type=std_logic lab=ltail}
N 1050 -40 1100 -40 {lab=dp}
C {lab_pin.sym} 1050 -40 0 0 {name=ln_dp sig_type=std_logic lab=dp}
N 1170 -20 1220 -20 {lab=dn}
C {lab_pin.sym} 1170 -20 0 0 {name=ln_dn sig_type=std_logic lab=dn}
N 1290 -250 1340 -250 {lab=lp}
C {lab_pin.sym} 1290 -250 0 0 {name=ln_lp sig_type=std_logic lab=lp}
N 1250 -270 1300 -270 {lab=ln}
C {lab_pin.sym} 1250 -270 0 0 {name=ln_ln sig_type=std_logic lab=ln}
N 2370 -330 2420 -330 {lab=x}
C {lab_pin.sym} 2370 -330 0 0 {name=ln_x sig_type=std_logic lab=x}
N 2450 -345 2500 -345 {lab=xb}
C {lab_pin.sym} 2450 -345 0 0 {name=ln_xb sig_type=std_logic lab=xb}
N 2610 -60 2660 -60 {lab=xm}
C {lab_pin.sym} 2610 -60 0 0 {name=ln_xm sig_type=std_logic lab=xm}
N 3090 -80 3140 -80 {lab=xbm}
C {lab_pin.sym} 3090 -80 0 0 {name=ln_xbm sig_type=std_logic lab=xbm}
