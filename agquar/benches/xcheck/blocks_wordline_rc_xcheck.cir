* agquar cross-check: word-line RC of the extracted 16x16 cell array (all-level-3 image).
* Written apart from the flow's word-line bench: no search of the R network for a far end; every
* cell gate on the word line is probed, and the latest 90 % crossing of them is the far end's
* (agquar/benches/xcheck/blocks.py forms the delays from the .meas below).  Each word line has
* its own window: a pulse (0 -> VDD over EDGE, held for HOLD, back to 0) while every other word
* line rests at 0 V and every bitline is held at V_BL.
* Placeholders, each written in braces below (filled by agquar/benches/xcheck/blocks.py with
* str.replace):
*   LIB SECTION TEMP         model library, its section, temperature (C)
*   NETLIST TOP PORTS        the extracted array (R+C, scaled to the interconnect corner), its
*                            subcircuit and ports in file order
*   SOURCES                  the bitline sources (V_BL) and the word lines' pulse sources
*   MEAS                     per word line: the pin's 50 % rise (p_wl<r>) and each gate's 90 %
*                            rise (g_wl<r>_<k>), each from its window's start
*   STEP TSTOP POINTS        largest time step and stop time (ns), transient point cap

.lib "{LIB}" {SECTION}
.temp {TEMP}
.include "{NETLIST}"
.option itl1=100 itl2=100 itl4=100
.option klu

Vvss vss 0 0
{SOURCES}

Xa {PORTS} {TOP}

{MEAS}

.control
set num_threads=1
stop after {POINTS}
tran {STEP}n {TSTOP}n 0 {STEP}n
echo "@@ done"
quit
.endc
.end
