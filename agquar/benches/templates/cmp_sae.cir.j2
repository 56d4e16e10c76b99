* Agquar {{ cell }}: shortest sense-enable pulse that still latches a +-{{ vd }} V decision
* {{ section }} {{ temp }} C, vcm = {{ vcm }} V. Cycle 1 (long pulse) sets t to the opposite
* value; cycle 2 has a pulse of width w (binary search) with the input reversed; t is read
* after a long reset phase. Reported width is 50 % to 50 % of sae.
.lib "{{ lib }}" {{ section }}
.temp {{ temp }}
{{ subckt }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vsae sae 0 PWL(0 0 1n 0)
Vcmp inp_s 0 {{ vcm }}
Rinp inp_s inp 10
Cinp inp 0 1f
Vcmn inn_cm 0 {{ vcm }}
Vdn inn_s inn_cm PWL(0 0 1n 0)
Rinn inn_s inn 10
Cinn inn 0 1f
Xdut vdd vss vdd sae inp inn t tb {{ cell }}
Ct t 0 {{ c_out }}
Ctb tb 0 {{ c_out }}
.nodeset v(t)=0 v(tb)={{ vdd }}
{{ count_limits }}
.control
{{ tran_cap(t_stop, t_step) }}
set num_threads=1
{% for s in (1, -1) %}
alter @vdn[pwl] = [ 0 {{ s * vd }} 4n {{ s * vd }} 4.1n {{ -s * vd }} ]
let lo = 0
let hi = {{ w_max }}
let k = 0
while k < {{ niter }}
  let mid = (lo + hi) / 2
  let tf1 = 5.05e-9 + mid
  let tf2 = tf1 + {{ t_edge }}
  alter @vsae[pwl] = [ 0 0 0.5n 0 0.55n {{ vdd }} 3.05n {{ vdd }} 3.1n 0 5n 0 5.05n {{ vdd }} $&tf1 {{ vdd }} $&tf2 0 ]
  tran {{ t_step }} {{ t_stop }}
  let tv = v(t)[length(v(t)) - 1]
  set tvs = "$&tv"
  destroy all
{% if s > 0 %}
  if $tvs > {{ vdd / 2 }}
{% else %}
  if $tvs < {{ vdd / 2 }}
{% endif %}
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let wmin = hi + {{ t_edge }}
echo "AGQ_SAEMIN {{ s }} $&wmin"
{% endfor %}
echo "AGQ_DONE"
quit 0
.endc
.end
