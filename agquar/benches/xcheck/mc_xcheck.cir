* agquar cross-check: Monte Carlo read of the C-only extracted slice, all 8 addresses and one
* reference-only period, per seed (kit <corner>_mm section: setseed, mc_source, tran).
* Written apart from the flow's read bench: its own stimulus, its own measurements.
* Placeholders, each written in braces below (filled by agquar/benches/xcheck/run.py with
* str.replace):
*   LIB SECTION TEMP              model library, its section, temperature (C)
*   NETLIST LOAD PORTS            slice netlist, 16x16 array load, slice ports in file order
*   VDD SETTLE PERIOD PRECHARGE WL_TO_SAE SAE_WIDTH EDGE SENSE_AT C_OUT
*                                 supply (V), timing (ns), sense fraction of VDD, output load (F)
*   STEP TSTOP POINTS             print step and stop time (ns), transient point cap (per analysis)
*   SEED_FIRST SEED_LAST          the consecutive seeds this run covers
*
* Sequence at the driver inputs: read i (address i = word line i/2, column select i%2) starts at
* t0 + i*per.  csel rises at the start and falls one edge before the end; pre_b (idle high) falls
* at the start and is back high when the word line rises; word line and rwl rise at +tpre and fall
* after tws+tsw; sae rises at +tpre+tws and falls with the word line.  Period 8 has only pre_b and
* rwl.  Every edge starts at its stated time and lasts te.

.lib "{LIB}" {SECTION}
.temp {TEMP}
.include "{NETLIST}"
.include "{LOAD}"
.option itl1=100 itl2=100 itl4=100
* KLU sparse solver: the same answers, 2-3x sooner on the R+C netlist
.option klu

.param vdd={VDD}
.param t0={SETTLE}n per={PERIOD}n tpre={PRECHARGE}n tws={WL_TO_SAE}n tsw={SAE_WIDTH}n te={EDGE}n
.param sense_at={SENSE_AT} cout={C_OUT}
.param vh={vdd/2} vsen={sense_at*vdd}

* supplies: the column, references and decoder on vdd; the comparators on vdd_cmp; each driver
* group on its own
Vvdd      vdd      0 {vdd}
Vvdd_cmp  vdd_cmp  0 {vdd}
Vvdd_wl   vdd_wl   0 {vdd}
Vvdd_csel vdd_csel 0 {vdd}
Vvdd_pre  vdd_pre  0 {vdd}
Vvdd_rwl  vdd_rwl  0 {vdd}
Vvdd_sae  vdd_sae  0 {vdd}
Vvss      vss      0 0

* logic inputs of the driver chains
*                         v1    v2    delay            rise fall width         period  pulses
Vwl0_in   wl0_in   0 PULSE(0     {vdd} {t0+0*per+tpre}  {te} {te} {tws+tsw-te}  {per}   2)
Vwl1_in   wl1_in   0 PULSE(0     {vdd} {t0+2*per+tpre}  {te} {te} {tws+tsw-te}  {per}   2)
Vwl2_in   wl2_in   0 PULSE(0     {vdd} {t0+4*per+tpre}  {te} {te} {tws+tsw-te}  {per}   2)
Vwl3_in   wl3_in   0 PULSE(0     {vdd} {t0+6*per+tpre}  {te} {te} {tws+tsw-te}  {per}   2)
Vcsel0_in csel0_in 0 PULSE(0     {vdd} {t0}             {te} {te} {per-2*te}    {2*per} 4)
Vcsel1_in csel1_in 0 PULSE(0     {vdd} {t0+per}         {te} {te} {per-2*te}    {2*per} 4)
Vpre_b_in pre_b_in 0 PULSE({vdd} 0     {t0}             {te} {te} {tpre-2*te}   {per}   9)
Vrwl_in   rwl_in   0 PULSE(0     {vdd} {t0+tpre}        {te} {te} {tws+tsw-te}  {per}   9)
Vsae_in   sae_in   0 PULSE(0     {vdd} {t0+tpre+tws}    {te} {te} {tsw-te}      {per}   8)

* the slice first, then the rest of the array on its control lines (device order matters for MC)
Xdut {PORTS} spine
Xload vdd vss wl0 wl1 wl2 wl3 csel0 csel1 pre_b rwl sae array_load
Cq1 q1 0 {cout}
Cq0 q0 0 {cout}

* ---- per read: outputs one edge before the end of the read (q*e), the data line and the three
* ---- reference lines at the sense instant
.meas tran q1e_0  find v(q1) at={t0+0*per+per-te}
.meas tran q0e_0  find v(q0) at={t0+0*per+per-te}
.meas tran dl_0  find v(dl) when v(sae)={vsen} rise=1 td={t0+0*per}
.meas tran r01_0  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+0*per}
.meas tran r12_0  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+0*per}
.meas tran r23_0  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+0*per}
.meas tran q1e_1  find v(q1) at={t0+1*per+per-te}
.meas tran q0e_1  find v(q0) at={t0+1*per+per-te}
.meas tran dl_1  find v(dl) when v(sae)={vsen} rise=1 td={t0+1*per}
.meas tran r01_1  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+1*per}
.meas tran r12_1  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+1*per}
.meas tran r23_1  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+1*per}
.meas tran q1e_2  find v(q1) at={t0+2*per+per-te}
.meas tran q0e_2  find v(q0) at={t0+2*per+per-te}
.meas tran dl_2  find v(dl) when v(sae)={vsen} rise=1 td={t0+2*per}
.meas tran r01_2  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+2*per}
.meas tran r12_2  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+2*per}
.meas tran r23_2  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+2*per}
.meas tran q1e_3  find v(q1) at={t0+3*per+per-te}
.meas tran q0e_3  find v(q0) at={t0+3*per+per-te}
.meas tran dl_3  find v(dl) when v(sae)={vsen} rise=1 td={t0+3*per}
.meas tran r01_3  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+3*per}
.meas tran r12_3  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+3*per}
.meas tran r23_3  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+3*per}
.meas tran q1e_4  find v(q1) at={t0+4*per+per-te}
.meas tran q0e_4  find v(q0) at={t0+4*per+per-te}
.meas tran dl_4  find v(dl) when v(sae)={vsen} rise=1 td={t0+4*per}
.meas tran r01_4  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+4*per}
.meas tran r12_4  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+4*per}
.meas tran r23_4  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+4*per}
.meas tran q1e_5  find v(q1) at={t0+5*per+per-te}
.meas tran q0e_5  find v(q0) at={t0+5*per+per-te}
.meas tran dl_5  find v(dl) when v(sae)={vsen} rise=1 td={t0+5*per}
.meas tran r01_5  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+5*per}
.meas tran r12_5  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+5*per}
.meas tran r23_5  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+5*per}
.meas tran q1e_6  find v(q1) at={t0+6*per+per-te}
.meas tran q0e_6  find v(q0) at={t0+6*per+per-te}
.meas tran dl_6  find v(dl) when v(sae)={vsen} rise=1 td={t0+6*per}
.meas tran r01_6  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+6*per}
.meas tran r12_6  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+6*per}
.meas tran r23_6  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+6*per}
.meas tran q1e_7  find v(q1) at={t0+7*per+per-te}
.meas tran q0e_7  find v(q0) at={t0+7*per+per-te}
.meas tran dl_7  find v(dl) when v(sae)={vsen} rise=1 td={t0+7*per}
.meas tran r01_7  find v(ref_r01) when v(sae)={vsen} rise=1 td={t0+7*per}
.meas tran r12_7  find v(ref_r12) when v(sae)={vsen} rise=1 td={t0+7*per}
.meas tran r23_7  find v(ref_r23) when v(sae)={vsen} rise=1 td={t0+7*per}

.control
set num_threads=1
stop after {POINTS}
let s = {SEED_FIRST}
while s <= {SEED_LAST}
  setseed $&s
  mc_source
  echo "@@ seed $&s"
  tran {STEP}n {TSTOP}n
  let s = s + 1
end
echo "@@ done"
quit
.endc
.end
