* agquar cross-check: decision time of each comparator in the read path (C-only slice, nominal
* devices), written apart from the flow's (benches/insitu.py): one group of four reads (levels
* 0..3) with the first pair of each comparator shifted to the trip point the ladder deck found
* (run.py) + the overdrive, the other pairs unshifted; then - the overdrive; then the second
* pairs, + and -.  Per read: when sae crosses VDD/2 rising, when t next crosses VDD/2, and t at
* the end of the read and of the read before; run.py keeps the reads whose t turned.
* Placeholders: LIB SECTION TEMP NETLIST LOAD PORTS VDD C_OUT STEP POINTS GROUP_NS DRIVES
*   SOURCES SHIFT_1..SHIFT_4 (control lines) MEAS (.meas lines, evaluated after each run)

.lib "{LIB}" {SECTION}
.include "{NETLIST}"
.include "{LOAD}"
.temp {TEMP}
.option method=gear reltol=1e-4 klu itl1=100 itl2=100 itl4=100

Vvdd      vdd      0 {VDD}
Vvdd_cmp  vdd_cmp  0 {VDD}
Vvdd_wl   vdd_wl   0 {VDD}
Vvdd_csel vdd_csel 0 {VDD}
Vvdd_pre  vdd_pre  0 {VDD}
Vvdd_rwl  vdd_rwl  0 {VDD}
Vvdd_sae  vdd_sae  0 {VDD}
Vvss      vss      0 0
{DRIVES}
{SOURCES}
Xdut {PORTS} spine
Xload vdd vss wl0 wl1 wl2 wl3 csel0 csel1 pre_b rwl sae array_load
Cq1 q1 0 {C_OUT}
Cq0 q0 0 {C_OUT}
{MEAS}

.control
set num_threads=1
stop after {POINTS}
echo "@@ seed 1"
{SHIFT_1}
tran {STEP}n {GROUP_NS}n 0 {STEP}n
echo "@@ seed 2"
{SHIFT_2}
tran {STEP}n {GROUP_NS}n 0 {STEP}n
echo "@@ seed 3"
{SHIFT_3}
tran {STEP}n {GROUP_NS}n 0 {STEP}n
echo "@@ seed 4"
{SHIFT_4}
tran {STEP}n {GROUP_NS}n 0 {STEP}n
echo "@@ done"
quit
.endc
.end
