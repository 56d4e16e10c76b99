* Agquar {{ cell }}: fixed-seed Monte Carlo input offset at vcm = {{ vcm }} V, {{ section }} {{ temp }} C
* Per seed: setseed / mc_source (the first, unseeded parse is never analysed), then a binary
* search of d = v(inp) - v(inn): per step, sae clocked as in the read ({{ pre + 1 }} decisions, one a
* period), t sampled one period after the last decision's sae edge. The offset is the d at which
* t flips (t = 1 for d above it).
.lib "{{ lib }}" {{ section }}
.temp {{ temp }}
.option noinit
{{ subckt }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vsae sae 0 PULSE(0 {{ vdd }} {{ t_sae }} {{ t_edge }} {{ t_edge }} {{ t_width }} {{ t_period }})
* inputs: reference line (inp) and data line (inn), each through a series R and a C to ground
* (the given source impedance; else 10 ohm and 1 fF, which keep the timestep control sane)
Vinp inp_s 0 {{ vcm }}
Rinp inp_s inp {{ src.r_inp if src else 10 }}
Vinn inn_v 0 {{ vcm }}
* the decisions before the measured one: on the searched input, or forced to t = prev_t by a
* full-scale step that ends half a period before the measured decision
{% if prev_t is none -%}
Vpre inn_s inn_v 0
{% else -%}
Vpre inn_s inn_v PULSE({{ vmax if prev_t == 0 else -vmax }} 0 {{ t_switch }} {{ t_edge }} {{ t_edge }} 1 2)
{% endif -%}
Rinn inn_s inn {{ src.r_inn if src else 10 }}
Cinp inp 0 {{ src.c_inp if src else 1e-15 }}
Cinn inn 0 {{ src.c_inn if src else 1e-15 }}
Xdut vdd vss vdd sae inp inn t tb {{ cell }}
Ct t 0 {{ c_out }}
Ctb tb 0 {{ c_out }}
* previous decision held in the SR latch (t_init)
.nodeset v(t)={{ vdd * t_init }} v(tb)={{ vdd * (1 - t_init) }}
{{ count_limits }}
.control
{{ tran_cap(t_stop, t_step) }}
set num_threads=1
foreach s {{ seeds | join(' ') }}
  setseed $s
  mc_source
  let lo = {{ -vmax }}
  let hi = {{ vmax }}
  let k = 0
  while k < {{ niter }}
    let mid = (lo + hi) / 2
    let vn = {{ vcm }} - mid
    alter vinn dc = $&vn
    tran {{ t_step }} {{ t_stop }}
    let tv = v(t)[length(v(t)) - 1]
    set tvs = "$&tv"
    destroy all
    if $tvs > {{ vdd / 2 }}
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let off = (lo + hi) / 2
  echo "AGQ_SEED $s OFFSET $&off"
end
echo "AGQ_DONE"
quit 0
.endc
.end
