* Agquar read column: {{ mode }} bench, {{ section }}, temperatures {{ temps | join(' ') }} C
* One data column per level (0..3) and the three reference branches, every one with its own
* native load, precharge (off: pre_b at vdd), column mux and an ammeter on its vdd feed.
* Data columns: mux csel0 on to bl0 (cell of the level, word line on, plus {{ rows - 1 }} off-row
* cells of level-3 W for bitline leakage), mux csel1 off to bl1 (a level-3 cell on the same word
* line).  Reference branches: mux replica with its gate at vdd, reference cell on rwl.
{% if seeds %}
* Mismatch: per seed setseed / mc_source; the first parse of the _mm deck is unseeded and is
* never analysed.
{% endif %}
.lib "{{ lib }}" {{ section }}
.temp {{ temps[0] }}
.option noinit
Vvdd vdd 0 {{ vdd }}
Vvss vss 0 0
Vpre_b pre_b 0 {{ vdd }}
Vwl wl 0 {{ vdd }}
Vwloff wloff 0 0
Vrwl rwl 0 {{ vdd }}
Vcsel0 csel0 0 {{ vdd }}
Vcsel1 csel1 0 0
{% for b in branches %}
* {{ b.name }}
Vi_{{ b.name }} vdd vdd_{{ b.name }} 0
{% for line in b.devices %}
{{ line }}
{% endfor %}
{% endfor %}
{{ count_limits }}
.control
set num_threads=1
{% if seeds %}
foreach s {{ seeds | join(' ') }}
  setseed $s
  mc_source
{% for t in temps %}
  option temp={{ t }}
  op
  if length({{ probe }}) = 1
    echo "@@ seed $s temp {{ t }}"
    print {{ vectors }}
  else
    echo "@@ miss seed $s temp {{ t }}"
    quit 3
  end
  destroy all
{% endfor %}
end
{% else %}
{% for t in temps %}
option temp={{ t }}
op
if length({{ probe }}) = 1
  echo "@@ seed 0 temp {{ t }}"
  print {{ vectors }}
else
  echo "@@ miss temp {{ t }}"
  quit 3
end
destroy all
{% endfor %}
{% endif %}
echo "@@ done"
quit 0
.endc
.end
