* agquar cross-check: the comparators' trip points and kickback in the read path of the
* extracted slice (C only), nominal devices.  Written apart from the flow's
* in-situ bench (benches/insitu.py, which bisects one step a transient):
* one group = one read of each level, levels 0..3 in order, after the settle time.
*  1. one group, no shift: the line gap of each pair at the sense instant, and the lines'
*     differential every KSTEP through each sense window (with sense enable);
*  2. a LADDER in one transient: group 0 unshifted, then groups 1..NG in which each pair of this
*     deck (the first pair of each comparator, or the second: run.py runs it twice) has its
*     reference shifted, through a bench source in series with its comparator's input gate,
*     by the pair's gap + (g - 1 - KHALF) x DSTEP; t of each pair at the end of each read;
*     run.py puts the trip point between the largest shift read as t = 0 and the smallest
*     read as t = 1;
*  3. one group, no shift, sense enable held low: the same differential samples (the kick is
*     the difference from step 1).
* Placeholders (filled by agquar/benches/xcheck/run.py with str.replace):
*   LIB SECTION TEMP NETLIST LOAD PORTS VDD C_OUT STEP POINTS GROUP_NS LADDER_NS
*   DRIVES SOURCES            PWL logic inputs of the ladder; the shift sources (zero)
*   MEAS_GAPS MEAS_KICK LADDER MEAS_LADDER NOSAE MEAS_KICK_NOSAE   control lines, per step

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

.control
set num_threads=1
stop after {POINTS}
echo "@@ seed 0"
tran {STEP}n {GROUP_NS}n 0 {STEP}n
{MEAS_GAPS}
{MEAS_KICK}
{LADDER}
tran {STEP}n {LADDER_NS}n 0 {STEP}n
{MEAS_LADDER}
{NOSAE}
tran {STEP}n {GROUP_NS}n 0 {STEP}n
{MEAS_KICK_NOSAE}
echo "@@ done"
quit
.endc
.end
