* agquar cross-check: input offset of one comparator alone, per Monte Carlo seed.
* Hand-written and independent of the flow's comparator bench (which bisects one decision a step):
* the differential input d = v(inp) - v(inn) ramps slowly from -dmax to +dmax and back while sae
* clocks a decision every tclk, high for thi (the read's period and sae_width: each decision
* starts from the state the last one left, as in the read); t = 1 iff d is above the offset.
* The offset of a seed is the mean of d where t rises (ramp up) and where t falls (ramp down):
* the ramp's step per clock, the decision delay and any memory of the last decision shift the two
* flips in opposite directions.
* Placeholders, each written in braces below (filled by agquar/benches/xcheck/run.py with
* str.replace):
*   LIB SECTION TEMP              model library, its <corner>_mm section, temperature (C)
*   SUBCKT CELL                   the comparator's netlist (the project's netlister, with the
*                                 bench's junction and wire C) and its name
*   VDD VCM C_LOAD                supply, input common mode (V), load on t and tb (F)
*   EDGE TCLK THI DMAX DSTEP      sae edge, clock period, sae high (ns); ramp half-span
*                                 and ramp step per clock (mV)
*   STEP TSTOP POINTS             print step and stop time (ns), transient point cap (per seed)
*   SEED_FIRST SEED_LAST          the consecutive seeds this run covers

.lib "{LIB}" {SECTION}
.temp {TEMP}
.option itl1=100 itl2=100 itl4=100

{SUBCKT}

.param vdd={VDD} vcm={VCM} cl={C_LOAD}
.param te={EDGE}n tclk={TCLK}n thi={THI}n dmax={DMAX}m dstep={DSTEP}m
.param tleg={tclk*2*dmax/dstep}

Vvdd vdd 0 {vdd}
Vvss vss 0 0
* sae: first decision at tclk - thi, one every tclk
Vsae sae 0 PULSE(0 {vdd} {tclk-thi} {te} {te} {thi-te} {tclk})
* the differential input: held at -dmax for the first clock, up over one leg, down over the next
Vd d 0 PWL(0 {-dmax} {tclk} {-dmax} {tclk+tleg} {dmax} {tclk+2*tleg} {-dmax})
Binp inp 0 V={vcm}+v(d)/2
Binn inn 0 V={vcm}-v(d)/2

Xcmp vdd vss sae inp inn t tb {CELL}
Ct t 0 {cl}
Ctb tb 0 {cl}

* d where the output flips on the way up and on the way down
.meas tran dup find v(d) when v(t)={vdd/2} rise=1 td={tclk}
.meas tran ddn find v(d) when v(t)={vdd/2} fall=1 td={tclk+tleg}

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
