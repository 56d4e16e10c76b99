v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gray_dec: q1 = t2 = not(t2b);  q0 = t1 and not(t3) = not(nand(t1, t3b))} -520 -460 0 0 0.5 0.5 {}
T {level 0..3 -> q1 q0 = 00, 01, 11, 10 (ports t1b, t2, t3 dropped: unused)} -520 -420 0 0 0.4 0.4 {}
C {iopin.sym} -500 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -300 0 0 {name=p3 lab=t1}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=t2b}
C {ipin.sym} -500 -260 0 0 {name=p5 lab=t3b}
C {opin.sym} -500 -240 0 0 {name=p6 lab=q1}
C {opin.sym} -500 -220 0 0 {name=p7 lab=q0}
T {q1 output inverter} -200 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -260 0 0 {name=MQ1P L=\{decoder.l_outp\} W=\{decoder.w_outp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -290 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -260 0 0 {name=l2 sig_type=std_logic lab=t2b}
C {lab_pin.sym} -100 -230 0 1 {name=l3 sig_type=std_logic lab=q1}
C {lab_pin.sym} -100 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -120 0 0 {name=MQ1N L=\{decoder.l_outn\} W=\{decoder.w_outn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -150 0 1 {name=l5 sig_type=std_logic lab=q1}
C {lab_pin.sym} -140 -120 0 0 {name=l6 sig_type=std_logic lab=t2b}
C {lab_pin.sym} -100 -90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {nand(t1, t3b) -> q0b} 160 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 0 0 {name=MA1 L=\{decoder.l_nandp\} W=\{decoder.w_nandp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -260 0 0 {name=l10 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 -230 0 1 {name=l11 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 220 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -260 0 0 {name=MA2 L=\{decoder.l_nandp\} W=\{decoder.w_nandp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -290 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -260 0 0 {name=l14 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 360 -230 0 1 {name=l15 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 360 -260 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=MA3 L=\{decoder.l_nandn\} W=\{decoder.w_nandn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l17 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 180 -120 0 0 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 -90 0 1 {name=l19 sig_type=std_logic lab=q0_m}
C {lab_pin.sym} 220 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MA4 L=\{decoder.l_nandn\} W=\{decoder.w_nandn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 sig_type=std_logic lab=q0_m}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 220 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {q0 output inverter} 560 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -260 0 0 {name=MQ0P L=\{decoder.l_outp\} W=\{decoder.w_outp\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -260 0 0 {name=l26 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 620 -230 0 1 {name=l27 sig_type=std_logic lab=q0}
C {lab_pin.sym} 620 -260 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -120 0 0 {name=MQ0N L=\{decoder.l_outn\} W=\{decoder.w_outn\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l29 sig_type=std_logic lab=q0}
C {lab_pin.sym} 580 -120 0 0 {name=l30 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 620 -90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l32 sig_type=std_logic lab=vss}
