# ngspice runner

import pytest

from boxsizer import ngspice

DIVIDER = """* divider
V1 top 0 2
R1 top half 1k
R2 half 0 1k
.control
op
{prints}
.endc
.end
"""


def divider(*prints):
    return DIVIDER.format(prints="\n".join(prints))


def test_figures_are_read():
    print("running a divider that prints half_v")
    figures = ngspice.run(divider("let half_v = v(half)", "print half_v"), ["half_v"], "divider.sp")
    assert figures == {"half_v": pytest.approx(1.0)}


def test_one_thread():
    figures = ngspice.run(divider("echo threads = $num_threads"), ["threads"], "divider.sp")
    assert figures == {"threads": 1}


def test_figure_names_ignore_case():
    figures = ngspice.run(divider("let half_v = v(half)", "print half_v"), ["HALF_V"], "divider.sp")
    assert figures["half_v"] == pytest.approx(1.0)


def test_deck_that_errors():
    print("running a deck with an unknown subcircuit")
    text = divider("print v(half)").replace("R2 half 0 1k", "X2 half 0 nosuch")
    with pytest.raises(ngspice.NgspiceError, match=r"broken\.sp: .*unknown subckt"):
        ngspice.run(text, ["half_v"], "broken.sp")


def test_ignored_line_fails():
    text = divider("print v(half)").replace("R2 half 0 1k", "R2 half 0")
    with pytest.raises(ngspice.NgspiceError, match=r"short\.sp: .*not a valid resistor"):
        ngspice.run(text, ["half_v"], "short.sp")


def test_deck_that_prints_nothing():
    print("running a deck that prints no figure")
    with pytest.raises(ngspice.NgspiceError, match=r"quiet\.sp: ngspice printed none of half_v"):
        ngspice.run(divider(), ["half_v"], "quiet.sp")


def test_figure_that_does_not_parse():
    print("running a deck that prints a word as a figure")
    with pytest.raises(ngspice.NgspiceError, match=r"garbled\.sp: the line 'half_v = low' holds no number"):
        ngspice.run(divider('echo "half_v = low"'), ["half_v"], "garbled.sp")


def test_nan_does_not_parse():
    with pytest.raises(ngspice.NgspiceError, match=r"nan\.sp: the line 'half_v = nan' holds no number"):
        ngspice.parse("half_v = nan\n", ["half_v"], "nan.sp")


def test_missing_figure():
    print("running a deck that prints one of two figures")
    text = divider("let half_v = v(half)", "print half_v")
    with pytest.raises(ngspice.NgspiceError, match=r"partial\.sp: ngspice printed no line for gain_db"):
        ngspice.run(text, ["half_v", "gain_db"], "partial.sp")


def test_repeated_figure():
    with pytest.raises(ngspice.NgspiceError, match=r"twice\.sp: half_v is printed more than once"):
        ngspice.parse("half_v = 1.0\nhalf_v = 2.0\n", ["half_v"], "twice.sp")


def test_failed_measure():
    print("running a measure that finds no crossing")
    text = divider("let half_v = v(half)", "meas dc never when v(half)=5", "print never")
    text = text.replace("op\n", "dc V1 0 2 0.5\n")
    with pytest.raises(ngspice.NgspiceError, match=r"measure\.sp: ngspice reported .*never"):
        ngspice.run(text, ["never"], "measure.sp")


def test_missing_netlist(tmp_path):
    print("rendering a bench on a netlist that does not exist")
    bench = tmp_path / "bench.sp"
    bench.write_text(divider("let half_v = {vdd}*v(half)", "print half_v"))
    text = ngspice.render_bench(bench, tmp_path / "absent.sp", vdd=3.3)
    with pytest.raises(ngspice.NgspiceError, match=r"bench\.sp: .*absent\.sp"):
        ngspice.run(text, ["half_v"], bench)


def test_missing_parameter(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* empty cell\n")
    bench = tmp_path / "bench.sp"
    bench.write_text(divider().replace("V1 top 0 2", "V1 top 0 {vdd}"))
    text = ngspice.render_bench(bench, netlist, vicm=1.0)
    with pytest.raises(ngspice.NgspiceError, match=r"bench\.sp: .*(?i:undefined parameter)"):
        ngspice.run(text, ["half_v"], bench)


def test_render_defines_parameters(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* empty cell\n")
    bench = tmp_path / "bench.sp"
    bench.write_text(divider("let half_v = v(half)", "print half_v").replace("V1 top 0 2", "V1 top 0 {vdd}"))
    for vdd in (3.0, 3.6):
        text = ngspice.render_bench(bench, netlist, vdd=vdd)
        assert text.splitlines()[0] == "* divider"
        assert text.rstrip().endswith(f".param vdd={vdd}\n.end")
        assert ngspice.run(text, ["half_v"], bench)["half_v"] == pytest.approx(vdd / 2)


def test_kit_is_required(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match=r"divider\.sp: PDK_ROOT is not set"):
        ngspice.run(divider(), ["half_v"], "divider.sp")


def test_kit_not_found(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.NgspiceError, match=r"divider\.sp: the kit has no "):
        ngspice.run(divider(), ["half_v"], "divider.sp")


# Parallel runs and run folders

def test_runs_side_by_side_keep_their_order():
    print("running three dividers side by side")
    jobs = [(divider(f"let half_v = v(half)*{k}", "print half_v"), ["half_v"], f"d{k}.sp") for k in (1, 2, 3)]
    figures = ngspice.run_all(jobs)
    assert [f["half_v"] for f in figures] == [pytest.approx(1.0), pytest.approx(2.0), pytest.approx(3.0)]


def test_runs_never_outnumber_the_cores(monkeypatch):
    import threading
    import time
    running, peak = [0], [0]
    lock = threading.Lock()

    def fake_run(text, figures, deck):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return {}

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "cores", lambda: 2)
    ngspice.run_all([("", [], f"{k}.sp") for k in range(8)], workers=16)
    print(f"at most {peak[0]} runs at once on 2 cores")
    assert peak[0] == 2


def test_run_that_takes_too_long(tmp_path):
    text = divider("shell sleep 5", "print v(half)")
    with pytest.raises(ngspice.NgspiceError, match=r"slow\.sp: ngspice ran longer than 1 s"):
        ngspice.batch(text, "slow.sp", tmp_path, timeout=1)


def test_batch_passes_progress_and_measures(tmp_path):
    lines = []
    done = ngspice.batch(divider("echo progress: step 1 of 1", "print v(half)"), "steps.sp", tmp_path, progress=lines.append)
    print(f"progress {lines}, {done.seconds:.2f} s, peak {done.peak_mb:.0f} MB")
    assert lines == ["progress: step 1 of 1"]
    assert done.peak_mb > 1 and done.seconds > 0
    assert (tmp_path / "steps.sp").is_file() and (tmp_path / ".spiceinit").is_file()


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match=r"lost\.sp: ngspice is not on PATH"):
        ngspice.run(divider("print v(half)"), ["half_v"], "lost.sp")
