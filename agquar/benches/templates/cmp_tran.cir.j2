* Agquar {{ cell }}: nominal transient, {{ section }} {{ temp }} C, +-{{ vd }} V about each common mode
* inp = vcm (the reference), inn = vcm + d(t) (the data line); t must be 1 when inn < inp.
* Cycle k (sae rises at t_k): d = {{ pattern | join(', ') }} (x vd); inputs move while sae is low.
.lib "{{ lib }}" {{ section }}
.temp {{ temp }}
{{ subckt }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vsae sae 0 PULSE(0 {{ vdd }} {{ t0 }} {{ t_edge }} {{ t_edge }} {{ t_high }} {{ period }})
* inputs: reference line (inp) and data line (inn), each through a series R and a C to ground
* (the given source impedance; else 10 ohm and 1 fF, which keep the timestep control sane)
Vcmp inp_s 0 {{ vcm0 }}
Rinp inp_s inp {{ src.r_inp if src else 10 }}
Vcmn inn_cm 0 {{ vcm0 }}
Vdn inn_s inn_cm PWL({{ pwl }})
Rinn inn_s inn {{ src.r_inn if src else 10 }}
Cinp inp 0 {{ src.c_inp if src else 1e-15 }}
Cinn inn 0 {{ src.c_inn if src else 1e-15 }}
Xdut vdd vss vdd sae inp inn t tb {{ cell }}
Ct t 0 {{ c_out }}
Ctb tb 0 {{ c_out }}
.nodeset v(t)=0 v(tb)={{ vdd }}
{{ count_limits }}
.control
{{ tran_cap(t_stop, t_step) }}
set num_threads=1
{% for cm in cms %}
alter vcmp dc = {{ cm }}
alter vcmn dc = {{ cm }}
tran {{ t_step }} {{ t_stop }}
echo "AGQ_CM {{ loop.index0 }} {{ cm }}"
{% for k in range(1, pattern | length + 1) %}
{% set tk = t0 + (k - 1) * period %}
meas tran c{{ k }}_t find v(t) at={{ tk + t_high - 20e-12 }}
meas tran c{{ k }}_tb find v(tb) at={{ tk + t_high - 20e-12 }}
meas tran c{{ k }}_th find v(t) at={{ tk + period - t_edge - 20e-12 }}
{% if k > 1 and pattern[k - 1] == pattern[k - 2] %}
meas tran c{{ k }}_gmax max v(t) from={{ tk - 0.2e-9 }} to={{ tk + period - 0.2e-9 }}
meas tran c{{ k }}_gmin min v(t) from={{ tk - 0.2e-9 }} to={{ tk + period - 0.2e-9 }}
meas tran c{{ k }}_gbmax max v(tb) from={{ tk - 0.2e-9 }} to={{ tk + period - 0.2e-9 }}
meas tran c{{ k }}_gbmin min v(tb) from={{ tk - 0.2e-9 }} to={{ tk + period - 0.2e-9 }}
{% endif %}
{% if k > 1 and pattern[k - 1] != pattern[k - 2] %}
{% if pattern[k - 1] < 0 %}
meas tran c{{ k }}_dt trig v(sae) val={{ vdd / 2 }} rise={{ k }} targ v(t) val={{ vdd / 2 }} rise=1 td={{ tk - 0.1e-9 }}
meas tran c{{ k }}_dtb trig v(sae) val={{ vdd / 2 }} rise={{ k }} targ v(tb) val={{ vdd / 2 }} fall=1 td={{ tk - 0.1e-9 }}
{% else %}
meas tran c{{ k }}_dt trig v(sae) val={{ vdd / 2 }} rise={{ k }} targ v(t) val={{ vdd / 2 }} fall=1 td={{ tk - 0.1e-9 }}
meas tran c{{ k }}_dtb trig v(sae) val={{ vdd / 2 }} rise={{ k }} targ v(tb) val={{ vdd / 2 }} rise=1 td={{ tk - 0.1e-9 }}
{% endif %}
{% endif %}
{% endfor %}
meas tran q_vdd integ i(vdd) from={{ t0 + period - 1e-12 }} to={{ t0 + (pattern | length) * period - 1e-12 }}
meas tran q_sae integ i(vsae) from={{ t0 + period - 1e-12 }} to={{ t0 + period + t_high }}
meas tran q_kick_inn integ i(vcmn) from={{ t0 + period - 0.05e-9 }} to={{ t0 + period + 0.3e-9 }}
meas tran q_kick_inp integ i(vcmp) from={{ t0 + period - 0.05e-9 }} to={{ t0 + period + 0.3e-9 }}
meas tran i_static avg i(vdd) from={{ t0 + t_high + 0.5 * (period - t_high) }} to={{ t0 + period - t_edge - 10e-12 }}
destroy all
{% endfor %}
echo "AGQ_DONE"
quit 0
.endc
.end
