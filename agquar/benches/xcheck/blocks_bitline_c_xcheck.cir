* agquar cross-check: bitline C of the extracted 16x16 cell array by small-signal AC.
* Written apart from the flow's bitline C bench (a charge ramp in a transient): here every
* bitline sits at its DC bias V_BL and each one in turn carries a 1 V AC source; C is the
* imaginary part of its source current over 2 pi f, at two low frequencies a decade apart (the
* wire R is far too small to move C there: both values must agree, agquar/benches/xcheck/blocks.py).
* Placeholders, each written in braces below (filled by agquar/benches/xcheck/blocks.py with
* str.replace):
*   LIB SECTION TEMP         model library, its section, temperature (C)
*   NETLIST TOP PORTS        the extracted array (R+C, scaled to the interconnect corner), its
*                            subcircuit and ports in file order
*   SOURCES                  one DC source a bitline (V_BL, AC 0) and one a word line (0 V: every
*                            cell off, as on an unselected row)
*   RUNS                     per bitline: its AC magnitude to 1, `ac dec 1 F_LO F_HI`, the C at
*                            both frequencies (.meas), its AC magnitude back to 0

.lib "{LIB}" {SECTION}
.temp {TEMP}
.include "{NETLIST}"
.option itl1=100 itl2=100
.option klu

Vvss vss 0 0
{SOURCES}

Xa {PORTS} {TOP}

.control
set num_threads=1
{RUNS}
echo "@@ done"
quit
.endc
.end
