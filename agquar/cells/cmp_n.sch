v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_n: NMOS (lvt) input StrongARM, sae high = evaluate, NAND SR latch (ref_r01, ref_r12)} -520 -560 0 0 0.5 0.5 {}
T {t = 1 when inn (data line) < inp (reference)} -520 -520 0 0 0.4 0.4 {}
C {iopin.sym} -500 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -400 0 0 {name=p3 lab=sae}
C {ipin.sym} -500 -380 0 0 {name=p4 lab=inp}
C {ipin.sym} -500 -360 0 0 {name=p5 lab=inn}
C {opin.sym} -500 -340 0 0 {name=p6 lab=t}
C {opin.sym} -500 -320 0 0 {name=p7 lab=tb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -300 0 0 {name=MR1 L=\{cmp_n.l_rst\} W=\{cmp_n.w_rst\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -300 0 0 {name=l2 sig_type=std_logic lab=sae}
C {lab_pin.sym} -320 -270 0 1 {name=l3 sig_type=std_logic lab=lp}
C {lab_pin.sym} -320 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -300 0 1 {name=MR2 L=\{cmp_n.l_rst\} W=\{cmp_n.w_rst\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -300 0 1 {name=l6 sig_type=std_logic lab=sae}
C {lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -300 0 0 {name=M5 L=\{cmp_n.l_lp\} W=\{cmp_n.w_lp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -300 0 0 {name=l10 sig_type=std_logic lab=ln}
C {lab_pin.sym} -120 -270 0 1 {name=l11 sig_type=std_logic lab=lp}
C {lab_pin.sym} -120 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -300 0 1 {name=M6 L=\{cmp_n.l_lp\} W=\{cmp_n.w_lp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -300 0 1 {name=l14 sig_type=std_logic lab=lp}
C {lab_pin.sym} 120 -270 0 0 {name=l15 sig_type=std_logic lab=ln}
C {lab_pin.sym} 120 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -160 0 0 {name=M3 L=\{cmp_n.l_ln\} W=\{cmp_n.w_ln\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 -190 0 1 {name=l17 sig_type=std_logic lab=lp}
C {lab_pin.sym} -160 -160 0 0 {name=l18 sig_type=std_logic lab=ln}
C {lab_pin.sym} -120 -130 0 1 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} -120 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -160 0 1 {name=M4 L=\{cmp_n.l_ln\} W=\{cmp_n.w_ln\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -190 0 0 {name=l21 sig_type=std_logic lab=ln}
C {lab_pin.sym} 160 -160 0 1 {name=l22 sig_type=std_logic lab=lp}
C {lab_pin.sym} 120 -130 0 0 {name=l23 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 -160 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 0 0 0 {name=M1 L=\{cmp_n.l_in\} W=\{cmp_n.w_in\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 -30 0 1 {name=l25 sig_type=std_logic lab=dp}
C {lab_pin.sym} -160 0 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 30 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 1 {name=M2 L=\{cmp_n.l_in\} W=\{cmp_n.w_in\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l29 sig_type=std_logic lab=dn}
C {lab_pin.sym} 160 0 0 1 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 30 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=M0 L=\{cmp_n.l_tail\} W=\{cmp_n.w_tail\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 140 0 0 {name=l34 sig_type=std_logic lab=sae}
C {lab_pin.sym} 20 170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MEQ L=\{cmp_n.l_eq\} W=\{cmp_n.w_eq\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 -80 0 0 {name=l38 sig_type=std_logic lab=sae}
C {lab_pin.sym} 20 -50 0 1 {name=l39 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 140 0 0 {name=MKD L=\{cmp_n.l_kd\} W=\{cmp_n.w_kd\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 110 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 140 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 170 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {NAND SR latch on lp/ln (holds while lp = ln = 1), output inverters} 460 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=ML1 L=\{cmp_n.l_srp\} W=\{cmp_n.w_srp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l46 sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 -270 0 1 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=ML2 L=\{cmp_n.l_srf\} W=\{cmp_n.w_srf\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l50 sig_type=std_logic lab=xb}
C {lab_pin.sym} 660 -270 0 1 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -160 0 0 {name=ML3 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 -160 0 0 {name=l54 sig_type=std_logic lab=xb}
C {lab_pin.sym} 520 -130 0 1 {name=l55 sig_type=std_logic lab=x_m}
C {lab_pin.sym} 520 -160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -40 0 0 {name=ML4 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l57 sig_type=std_logic lab=x_m}
C {lab_pin.sym} 480 -40 0 0 {name=l58 sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 -10 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -40 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -300 0 0 {name=ML5 L=\{cmp_n.l_srp\} W=\{cmp_n.w_srp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l62 sig_type=std_logic lab=ln}
C {lab_pin.sym} 860 -270 0 1 {name=l63 sig_type=std_logic lab=xb}
C {lab_pin.sym} 860 -300 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=ML6 L=\{cmp_n.l_srf\} W=\{cmp_n.w_srf\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -300 0 0 {name=l66 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 -270 0 1 {name=l67 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1000 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -160 0 0 {name=ML7 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -190 0 1 {name=l69 sig_type=std_logic lab=xb}
C {lab_pin.sym} 820 -160 0 0 {name=l70 sig_type=std_logic lab=x}
C {lab_pin.sym} 860 -130 0 1 {name=l71 sig_type=std_logic lab=xb_m}
C {lab_pin.sym} 860 -160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -40 0 0 {name=ML8 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -70 0 1 {name=l73 sig_type=std_logic lab=xb_m}
C {lab_pin.sym} 820 -40 0 0 {name=l74 sig_type=std_logic lab=ln}
C {lab_pin.sym} 860 -10 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -40 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -300 0 0 {name=MO1 L=\{cmp_n.l_op\} W=\{cmp_n.w_op\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -300 0 0 {name=l78 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1200 -270 0 1 {name=l79 sig_type=std_logic lab=t}
C {lab_pin.sym} 1200 -300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -160 0 0 {name=MO2 L=\{cmp_n.l_on\} W=\{cmp_n.w_on\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 -190 0 1 {name=l81 sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 -160 0 0 {name=l82 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1200 -130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -160 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -300 0 0 {name=MO3 L=\{cmp_n.l_op\} W=\{cmp_n.w_op\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -300 0 0 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 1340 -270 0 1 {name=l87 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1340 -300 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -160 0 0 {name=MO4 L=\{cmp_n.l_on\} W=\{cmp_n.w_on\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -190 0 1 {name=l89 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1300 -160 0 0 {name=l90 sig_type=std_logic lab=x}
C {lab_pin.sym} 1340 -130 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -160 0 1 {name=l92 sig_type=std_logic lab=vss}
