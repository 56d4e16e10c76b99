v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_n: NMOS-input StrongARM (sae high = evaluate) + buffers + NAND SR latch} -520 -560 0 0 0.5 0.5 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -80 0 0 {name=MR3 L=\{cmp_n.l_rst\} W=\{cmp_n.w_rst\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -320 -110 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -80 0 0 {name=l26 sig_type=std_logic lab=sae}
C {lab_pin.sym} -320 -50 0 1 {name=l27 sig_type=std_logic lab=dp}
C {lab_pin.sym} -320 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -80 0 1 {name=MR4 L=\{cmp_n.l_rst\} W=\{cmp_n.w_rst\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -80 0 1 {name=l30 sig_type=std_logic lab=sae}
C {lab_pin.sym} 320 -50 0 0 {name=l31 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 -80 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 0 0 0 {name=M1 L=\{cmp_n.l_in\} W=\{cmp_n.w_in\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 -30 0 1 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} -160 0 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} -120 30 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 1 {name=M2 L=\{cmp_n.l_in\} W=\{cmp_n.w_in\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 160 0 0 1 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 30 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 140 0 0 {name=M0 L=\{cmp_n.l_tail\} W=\{cmp_n.w_tail\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -60 110 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -100 140 0 0 {name=l42 sig_type=std_logic lab=sae}
C {lab_pin.sym} -60 170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 140 0 1 {name=M0B L=\{cmp_n.l_tail2\} W=\{cmp_n.w_tail2\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 110 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 140 0 1 {name=l46 sig_type=std_logic lab=saed}
C {lab_pin.sym} 60 170 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 140 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sae -> saed: two inverters (delay)} -520 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 340 0 0 {name=MD1 L=\{cmp_n.l_dp\} W=\{cmp_n.w_dp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -420 310 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 340 0 0 {name=l50 sig_type=std_logic lab=sae}
C {lab_pin.sym} -420 370 0 1 {name=l51 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -420 340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 460 0 0 {name=MD2 L=\{cmp_n.l_dn\} W=\{cmp_n.w_dn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -420 430 0 1 {name=l53 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -460 460 0 0 {name=l54 sig_type=std_logic lab=sae}
C {lab_pin.sym} -420 490 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 460 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 340 0 0 {name=MD3 L=\{cmp_n.l_dp\} W=\{cmp_n.w_dp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 310 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 340 0 0 {name=l58 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -220 370 0 1 {name=l59 sig_type=std_logic lab=saed}
C {lab_pin.sym} -220 340 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 460 0 0 {name=MD4 L=\{cmp_n.l_dn\} W=\{cmp_n.w_dn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 430 0 1 {name=l61 sig_type=std_logic lab=saed}
C {lab_pin.sym} -260 460 0 0 {name=l62 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -220 490 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 460 0 1 {name=l64 sig_type=std_logic lab=vss}
T {buffers + NAND SR latch (holds while lpc = lnc = 1 in reset)} 460 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MB1 L=\{cmp_n.l_bp\} W=\{cmp_n.w_bp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l66 sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 -270 0 1 {name=l67 sig_type=std_logic lab=lpi}
C {lab_pin.sym} 520 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -160 0 0 {name=MB2 L=\{cmp_n.l_bn\} W=\{cmp_n.w_bn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l69 sig_type=std_logic lab=lpi}
C {lab_pin.sym} 480 -160 0 0 {name=l70 sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 -130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=MB3 L=\{cmp_n.l_cp\} W=\{cmp_n.w_cp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l74 sig_type=std_logic lab=lpi}
C {lab_pin.sym} 660 -270 0 1 {name=l75 sig_type=std_logic lab=lpc}
C {lab_pin.sym} 660 -300 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -160 0 0 {name=MB4 L=\{cmp_n.l_cn\} W=\{cmp_n.w_cn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -190 0 1 {name=l77 sig_type=std_logic lab=lpc}
C {lab_pin.sym} 620 -160 0 0 {name=l78 sig_type=std_logic lab=lpi}
C {lab_pin.sym} 660 -130 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -160 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MB5 L=\{cmp_n.l_bp\} W=\{cmp_n.w_bp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l82 sig_type=std_logic lab=ln}
C {lab_pin.sym} 520 30 0 1 {name=l83 sig_type=std_logic lab=lni}
C {lab_pin.sym} 520 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 140 0 0 {name=MB6 L=\{cmp_n.l_bn\} W=\{cmp_n.w_bn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 110 0 1 {name=l85 sig_type=std_logic lab=lni}
C {lab_pin.sym} 480 140 0 0 {name=l86 sig_type=std_logic lab=ln}
C {lab_pin.sym} 520 170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 140 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MB7 L=\{cmp_n.l_cp\} W=\{cmp_n.w_cp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l90 sig_type=std_logic lab=lni}
C {lab_pin.sym} 660 30 0 1 {name=l91 sig_type=std_logic lab=lnc}
C {lab_pin.sym} 660 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 140 0 0 {name=MB8 L=\{cmp_n.l_cn\} W=\{cmp_n.w_cn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l93 sig_type=std_logic lab=lnc}
C {lab_pin.sym} 620 140 0 0 {name=l94 sig_type=std_logic lab=lni}
C {lab_pin.sym} 660 170 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -300 0 0 {name=ML1 L=\{cmp_n.l_srp\} W=\{cmp_n.w_srp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -330 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -300 0 0 {name=l98 sig_type=std_logic lab=lpc}
C {lab_pin.sym} 880 -270 0 1 {name=l99 sig_type=std_logic lab=t}
C {lab_pin.sym} 880 -300 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=ML2 L=\{cmp_n.l_srf\} W=\{cmp_n.w_srf\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l102 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1020 -270 0 1 {name=l103 sig_type=std_logic lab=t}
C {lab_pin.sym} 1020 -300 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -160 0 0 {name=ML3 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -190 0 1 {name=l105 sig_type=std_logic lab=t}
C {lab_pin.sym} 840 -160 0 0 {name=l106 sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 -130 0 1 {name=l107 sig_type=std_logic lab=t_m}
C {lab_pin.sym} 880 -160 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -40 0 0 {name=ML4 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -70 0 1 {name=l109 sig_type=std_logic lab=t_m}
C {lab_pin.sym} 840 -40 0 0 {name=l110 sig_type=std_logic lab=lpc}
C {lab_pin.sym} 880 -10 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -40 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=ML5 L=\{cmp_n.l_srp\} W=\{cmp_n.w_srp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l114 sig_type=std_logic lab=lnc}
C {lab_pin.sym} 1220 -270 0 1 {name=l115 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 -300 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -300 0 0 {name=ML6 L=\{cmp_n.l_srf\} W=\{cmp_n.w_srf\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -300 0 0 {name=l118 sig_type=std_logic lab=t}
C {lab_pin.sym} 1360 -270 0 1 {name=l119 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1360 -300 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -160 0 0 {name=ML7 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l121 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1180 -160 0 0 {name=l122 sig_type=std_logic lab=t}
C {lab_pin.sym} 1220 -130 0 1 {name=l123 sig_type=std_logic lab=tb_m}
C {lab_pin.sym} 1220 -160 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -40 0 0 {name=ML8 L=\{cmp_n.l_srn\} W=\{cmp_n.w_srn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l125 sig_type=std_logic lab=tb_m}
C {lab_pin.sym} 1180 -40 0 0 {name=l126 sig_type=std_logic lab=lnc}
C {lab_pin.sym} 1220 -10 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -40 0 1 {name=l128 sig_type=std_logic lab=vss}
