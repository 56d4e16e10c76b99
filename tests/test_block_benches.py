"""The array blocks' benches read their .meas only as whole, positive numbers: a log with a
measurement missing, failed, NaN, not positive or of another run count is a run error, never
a figure (agquar/benches/bitline_c.py, wordline_rc.py, decoder_timing.py); a word line whose
far end the extraction does not give is one too; and a block row over several blocks fails
when one block alone is just past its limit."""
import pytest

from agquar import blocks
from agquar.benches import bitline_c, decoder_timing, ngspice, wordline_rc
from agquar.spec import check

SPEC = check.load_spec()


def log(values, runs=1):
    """An ngspice log as read.collect() reads it: a run marker, then `name = value` lines."""
    body = "\n".join(f"{k} = {v}" for k, v in values.items())
    return "\n".join(f"AGQUAR_RUN nominal\n{body}" for _ in range(runs)) + "\n"


CAPS = {f"c_bl{c}": f"{(20 + c) * 1e-15:e}" for c in range(4)}
DELAYS = {f"d_wl{r}": f"{(60 + r) * 1e-12:e}" for r in range(4)}


@pytest.mark.parametrize("parse, values, prefix", [
    (lambda t: bitline_c.capacitances(t, 4), CAPS, "c_bl"),
    (lambda t: wordline_rc.delays(t, 4), DELAYS, "d_wl")])
def test_a_whole_log_gives_every_figure(parse, values, prefix):
    got = parse(log(values))
    assert got == {k: float(values[f"{prefix}{k}"]) for k in range(4)}


@pytest.mark.parametrize("garble", ["missing", "failed", "nan", "zero", "negative", "two_runs",
                                    "no_run"])
@pytest.mark.parametrize("parse, values, prefix", [
    (lambda t: bitline_c.capacitances(t, 4), CAPS, "c_bl"),
    (lambda t: wordline_rc.delays(t, 4), DELAYS, "d_wl")])
def test_a_garbled_log_is_a_run_error(parse, values, prefix, garble):
    v = dict(values)
    name = f"{prefix}2"
    if garble == "missing":
        del v[name]
    elif garble in ("failed", "nan"):
        v[name] = garble
    elif garble == "zero":
        v[name] = "0"
    elif garble == "negative":
        v[name] = "-2e-14"
    text = log(v, runs=2 if garble == "two_runs" else 1)
    if garble == "no_run":
        text = text.replace("AGQUAR_RUN nominal\n", "")
    with pytest.raises(ngspice.BenchError):
        parse(text)


def decoder_values():
    """Every measurement of the decoder deck: delays 1 ns, excursions 10 mV."""
    kinds = decoder_timing.names()
    v = {n: "1e-09" for n in kinds["decode"] + kinds["enable"]}
    v.update({n: "0.01" for n in kinds["race"]})
    v.update({n: ("0.01" if n.startswith("hi_") else "-0.002") for n in kinds["glitch"]})
    return v


def test_the_decoder_log_gives_its_figures():
    f = decoder_timing.figures(log(decoder_values()))
    assert f["glitch"] == pytest.approx(0.01) and len(f["delays"]) == 15


@pytest.mark.parametrize("kind", ["decode", "enable", "glitch"])
@pytest.mark.parametrize("garble", ["missing", "failed", "nan"])
def test_a_garbled_decoder_log_is_a_run_error(kind, garble):
    v = decoder_values()
    name = decoder_timing.names()[kind][3]
    if garble == "missing":
        del v[name]
    else:
        v[name] = garble
    with pytest.raises(ngspice.BenchError, match=name):
        decoder_timing.figures(log(v))


def test_a_decoder_delay_that_is_not_positive_is_a_run_error():
    v = decoder_values()
    v["d_3"] = "-1e-10"
    with pytest.raises(ngspice.BenchError, match="d_3"):
        decoder_timing.figures(log(v))


WL = ["R1 wl0 wl0.n1 10", "R2 wl0.n1 wl0.t0 100",
      "X0 bl0 wl0.t0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15"]


def test_a_word_line_without_its_r_network_or_with_a_gate_off_it_is_a_run_error():
    assert wordline_rc.far_gates("\n".join(WL), 1) == {0: ("wl0.t0", 110.0)}
    with pytest.raises(ngspice.BenchError, match="no R network"):
        wordline_rc.far_gates("\n".join(WL[2:]), 1)
    lost = WL + ["X1 bl1 wl0.t9 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15"]
    with pytest.raises(ngspice.BenchError, match="wl0.t9"):
        wordline_rc.far_gates("\n".join(lost), 1)
    with pytest.raises(ngspice.BenchError, match="none"):
        wordline_rc.far_gates("\n".join(WL[:2]), 1)


def test_a_block_not_extracted_is_a_run_error(tmp_path):
    from agquar.flow import Flow
    with pytest.raises(blocks.BlockError, match="run the blocks stage first"):
        blocks.pex_netlist(Flow(tmp_path), "array_level3")


@pytest.mark.parametrize("row", ["block_drc_klayout", "block_drc_magic", "block_lvs_mismatches"])
def test_one_block_just_past_fails_its_row_while_the_others_pass(row):
    """A block row holds every block: one block at 1 (just past 0) and the rest at 0 is a miss
    naming that block; all at 0 pass; a block left out is missing."""
    corners = check.required_corners(SPEC, SPEC["rows"][row])
    assert corners == [f"block/{b}" for b in SPEC["blocks"]]

    def status(values):
        figs = [dict(row=row, corner=c, value=v, on=blocks.on_of(c.split("/")[1]),
                     source="test") for c, v in values.items()]
        res = {r.rid: r for r in check.evaluate(SPEC, figs)}[row]
        return res.status, check.worst_text(SPEC["rows"][row], res.lines)
    assert status(dict.fromkeys(corners, 0))[0] == "pass"
    for bad in corners:
        st, worst = status({c: 1 if c == bad else 0 for c in corners})
        assert st == "miss" and f" at {bad} on " in worst, (bad, st, worst)
        assert status({c: 0 for c in corners if c != bad})[0] == "missing"
