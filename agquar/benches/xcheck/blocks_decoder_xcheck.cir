* agquar cross-check: row decoder delay and word-line glitch, the extracted row decoder driving
* the extracted all-level-3 cell array.
* Written apart from the flow's decoder bench: its own address and wl_en waveforms, filled
* twice by agquar/benches/xcheck/blocks.py, which forms the figures:
* - decode (wl_en high): the delay of each address change from the crossing of a changing
*   address pin (.meas when) to the latest 90 % crossing of EVERY cell gate on the newly
*   selected word line (no far end chosen by R first);
* - protocol (the address moves with wl_en low, wl_en pulses as on a read): the glitch, |v| of
*   every other word line at the decoder's output over each step (a .meas max of abs() in
*   .control), and each selected line's 50 % rise.
* Placeholders, each written in braces below (filled by agquar/benches/xcheck/blocks.py with
* str.replace):
*   LIB SECTION TEMP               model library, its section, temperature (C)
*   DECODER ARRAY                  the extracted decoder and array (R+C, each scaled to the
*                                  interconnect corner)
*   DECODER_PORTS ARRAY_PORTS      their ports in file order
*   SOURCES                        supplies, bitlines (V_BL), wl_en and the address
*                                  pins' waveforms
*   MEAS                           decode, per change: its address pin's 50 % (a_<i>) and each
*                                  gate's 90 % rise on the selected word line (s_<i>_<k>);
*                                  protocol, per step: the selected line's 50 % rise (on_<j>)
*   GLITCH                         the control lines that measure max |v(wl<k>)| (x_<i>_<k>)
*   STEP TSTOP POINTS              largest time step and stop time (ns), transient point cap

.lib "{LIB}" {SECTION}
.temp {TEMP}
.include "{DECODER}"
.include "{ARRAY}"
.option itl1=100 itl2=100 itl4=100
.option klu

Vvss vss 0 0
{SOURCES}

Xd {DECODER_PORTS} row_decoder
Xa {ARRAY_PORTS} cell_array

{MEAS}

.control
set num_threads=1
stop after {POINTS}
tran {STEP}n {TSTOP}n 0 {STEP}n
{GLITCH}
echo "@@ done"
quit
.endc
.end
