* Agquar gray_dec: transistor-level truth table and delay, {{ section }} {{ temp }} C
* Levels (one per {{ step }} s): {{ levels | join(' ') }}; t1 = level>=1, t2b = level<2, t3b = level<3.
.lib "{{ lib }}" {{ section }}
.temp {{ temp }}
{{ subckt }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vt1 t1 0 PWL({{ pwl.t1 }})
Vt2b t2b 0 PWL({{ pwl.t2b }})
Vt3b t3b 0 PWL({{ pwl.t3b }})
Xdut vdd vss t1 t2b t3b q1 q0 gray_dec
Cq1 q1 0 {{ c_load }}
Cq0 q0 0 {{ c_load }}
{{ count_limits }}
.control
{{ tran_cap(t_stop, t_step) }}
set num_threads=1
tran {{ t_step }} {{ t_stop }}
{% for k in range(levels | length) %}
meas tran s{{ k }}_q1 find v(q1) at={{ (k + 1) * step - 20e-12 }}
meas tran s{{ k }}_q0 find v(q0) at={{ (k + 1) * step - 20e-12 }}
{% endfor %}
meas tran e_vdd integ i(vdd) from=0 to={{ t_stop }}
echo "AGQ_DONE"
quit 0
.endc
.end
