* agquar cross-check: operating point of the read column, schematic devices, no wire.
* Written apart from the flow's column bench: one branch per level (0 = no cell) and
* the three reference branches, each as the architecture draws it: native load (drain vdd, gate
* vdd), precharge pfet held off, column-select passgate on the selected bitline (the other one
* off), the cell on the selected bitline with its word line high and rows-1 level-3 cells with
* their word lines low beside it; the unselected bitline carries a level-3 cell on the same word
* line.  A reference branch has its passgate gate at vdd and its cell's gate on rwl.
* Placeholders, each written in braces below (filled by agquar/benches/xcheck/run.py with
* str.replace):
*   LIB SECTION TEMP                 model library, its section, temperature (C)
*   VDD ROWS                         supply (V), word lines on a bitline
*   CELL_L CELL_W1 CELL_W2 CELL_W3   cell L and the level 1..3 widths (um)
*   LOAD_W LOAD_L PRE_W PRE_L MUX_W MUX_L        column devices (um)
*   R01_W R01_L R12_W R12_L R23_W R23_L          reference cells (um)

.lib "{LIB}" {SECTION}
.temp {TEMP}
.option itl1=100 itl2=100 itl4=100

.param vdd={VDD} rows={ROWS}
.param lc={CELL_L} w1={CELL_W1} w2={CELL_W2} w3={CELL_W3}
.param wld={LOAD_W} lld={LOAD_L} wpc={PRE_W} lpc={PRE_L} wmx={MUX_W} lmx={MUX_L}
.param w01={R01_W} l01={R01_L} w12={R12_W} l12={R12_L} w23={R23_W} l23={R23_L}

Vvdd  vdd   0 {vdd}
Vwl   wl    0 {vdd}
Vwloff wloff 0 0
Vcs0  csel0 0 {vdd}
Vcs1  csel1 0 0
Vrwl  rwl   0 {vdd}
Vpre  pre_b 0 {vdd}

* one data column: its line and selected bitline (the level's cell hangs on it outside)
.subckt col line bl0 vdd vss wl wloff csel0 csel1 pre_b
Xload vdd vdd line vss sky130_fd_pr__nfet_03v3_nvt W={wld} L={lld} nf=1 m=1
Xpre  line pre_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wpc} L={lpc} nf=1 m=1
Xmx0  line csel0 bl0 vss sky130_fd_pr__nfet_01v8_lvt W={wmx} L={lmx} nf=1 m=1
Xmx1  line csel1 bl1 vss sky130_fd_pr__nfet_01v8_lvt W={wmx} L={lmx} nf=1 m=1
Xoff  bl0 wloff vss vss sky130_fd_pr__nfet_01v8_lvt W={w3} L={lc} nf=1 m={rows-1}
Xunsel bl1 wl vss vss sky130_fd_pr__nfet_01v8_lvt W={w3} L={lc} nf=1 m=1
.ends col

* one reference branch: its cell's W and L
.subckt refcol line vdd vss rwl pre_b wr=1 lr=1
Xload vdd vdd line vss sky130_fd_pr__nfet_03v3_nvt W={wld} L={lld} nf=1 m=1
Xpre  line pre_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wpc} L={lpc} nf=1 m=1
Xmx   line vdd rbl vss sky130_fd_pr__nfet_01v8_lvt W={wmx} L={lmx} nf=1 m=1
Xcell rbl rwl vss vss sky130_fd_pr__nfet_01v8_lvt W={wr} L={lr} nf=1 m=1
.ends refcol

Xc0 l0 bl_l0 vdd 0 wl wloff csel0 csel1 pre_b col
Xc1 l1 bl_l1 vdd 0 wl wloff csel0 csel1 pre_b col
Xc2 l2 bl_l2 vdd 0 wl wloff csel0 csel1 pre_b col
Xc3 l3 bl_l3 vdd 0 wl wloff csel0 csel1 pre_b col
* the level cells on the selected bitlines (level 0 has none)
Xcell1 bl_l1 wl 0 0 sky130_fd_pr__nfet_01v8_lvt W={w1} L={lc} nf=1 m=1
Xcell2 bl_l2 wl 0 0 sky130_fd_pr__nfet_01v8_lvt W={w2} L={lc} nf=1 m=1
Xcell3 bl_l3 wl 0 0 sky130_fd_pr__nfet_01v8_lvt W={w3} L={lc} nf=1 m=1
Xr01 r01 vdd 0 rwl pre_b refcol wr={w01} lr={l01}
Xr12 r12 vdd 0 rwl pre_b refcol wr={w12} lr={l12}
Xr23 r23 vdd 0 rwl pre_b refcol wr={w23} lr={l23}

.control
set num_threads=1
op
let l0 = v(l0)
let l1 = v(l1)
let l2 = v(l2)
let l3 = v(l3)
let r01 = v(r01)
let r12 = v(r12)
let r23 = v(r23)
print l0 l1 l2 l3 r01 r12 r23
echo "@@ done"
quit
.endc
.end
