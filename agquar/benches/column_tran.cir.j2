* Agquar read column: transient ({{ what }}), {{ section }} {{ temp }} C
* The same branches as column_dc.cir.j2 with lumped line capacitance: {{ c_dl_ff }} fF on each data
* and reference line, {{ c_bl_ff }} fF on each bitline (and on each reference bitline, so the
* references settle like the data).  Worst start: lines at 0.3 V and bitlines at 0 (the bitline
* was unselected last cycle and its cells discharged it).  pre_b low, then word line and rwl on.
.lib "{{ lib }}" {{ section }}
.temp {{ temp }}
.option noinit method=gear reltol=1e-4
Vvdd vdd 0 {{ vdd }}
Vvss vss 0 0
Vpre_b pre_b 0 PWL({{ pwl.pre_b }})
Vwl wl 0 PWL({{ pwl.wl }})
Vrwl rwl 0 PWL({{ pwl.wl }})
Vwloff wloff 0 0
Vcsel0 csel0 0 {{ vdd }}
Vcsel1 csel1 0 0
{% for b in branches %}
* {{ b.name }}
Vi_{{ b.name }} vdd vdd_{{ b.name }} 0
{% for line in b.devices %}
{{ line }}
{% endfor %}
Cl_{{ b.name }} {{ b.line }} 0 {{ c_dl_ff }}f
{% for bl in b.bitlines %}
Cb_{{ bl }} {{ bl }} 0 {{ c_bl_ff }}f
{% endfor %}
{% endfor %}
.ic {% for b in branches %}v({{ b.line }})=0.3 {% for bl in b.bitlines %}v({{ bl }})=0 {% endfor %}{% endfor %}

{{ count_limits }}
.control
{{ tran_cap(tstop, step) }}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }}n {{ tstop }}n 0 {{ step }}n
if length(time) > 10
  wrdata {{ out }} {{ vectors }}
else
  echo "@@ miss tran"
  quit 3
end
echo "@@ done"
quit 0
.endc
.end
