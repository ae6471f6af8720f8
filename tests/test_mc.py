import math

import pytest

from detenta import kit, mc, retain, spice

from conftest import CELLS, CASES

SPAN = (0.12, 0.24)
DWELL = 0.008


@pytest.fixture(scope="module")
def dlp_1():
    # the first sizing, whose trials these tests pin
    return retain.latch(CELLS, "dlp_1", "2.5,1,2.5,1")


@pytest.fixture(scope="module")
def bench(dlp_1, tmp_path_factory):
    bench = mc.Bench(mc.deck("dlp_1", *dlp_1, "tt"), tmp_path_factory.mktemp("bench"))
    yield bench
    bench.close()


# inputs

@pytest.mark.parametrize("text,message", [
    ("0", "outside 0 to 0.6 V"),
    ("0.61", "outside 0 to 0.6 V"),
    ("0.4:0.1", "reversed"),
    ("0.2:0.2", "reversed or empty"),
    ("0.1:0.7", "outside"),
    ("low", "a supply or LOW:HIGH"),
    ("0.1:0.2:0.3", "a supply or LOW:HIGH"),
])
def test_bad_supplies_are_refused(text, message):
    with pytest.raises(mc.InputError, match=message):
        mc.parse_vdd(text)


def test_supplies_just_inside_the_limit():
    assert mc.parse_vdd("0.6") == 0.6
    assert mc.parse_vdd("0.001:0.6") == (0.001, 0.6)


def test_sizing_sets_the_loop_devices(dlp_1):
    _, transistors, loop = dlp_1
    widths = {t.name: t.w for t in retain.resize(transistors, loop, (1.5, 1, 4.5, 3))}
    assert (widths["XMsp"], widths["XMsn"]) == (0.63, 0.42)
    assert widths["XMfp1"] == widths["XMfp2"] == 1.89
    assert widths["XMfn1"] == widths["XMfn2"] == 1.26
    assert widths["XMip1"] == 1.05 and widths["XMon"] == 0.42


def test_sizing_just_below_the_kit_minimum_is_refused(dlp_1):
    _, transistors, loop = dlp_1
    assert kit.min_width("nfet_01v8_lvt") == 0.42
    retain.resize(transistors, loop, (1, 1, 1, 1))
    with pytest.raises(retain.RetainError, match="below the kit's 0.42 um"):
        retain.resize(transistors, loop, (1, 0.99, 1, 1))


@pytest.mark.parametrize("args,message", [
    (["--trials", "0"], "at least 1"),
    (["--trials", "-5"], "at least 1"),
    (["--vdd", "0.7"], "outside 0 to 0.6 V"),
    (["--vdd", "0.4:0.1"], "reversed"),
    (["--corner", "nokit"], "nokit"),
    (["--sizing", "1,1,1"], "four numbers"),
    (["--sizing", "1,x,1,1"], "four numbers"),
    (["--sizing", "0.5,1,1,1"], "below the kit's"),
    (["--workers", "0"], "at least 1"),
    (["--seed", "-1"], "not be negative"),
    (["--dwell", "0"], "positive"),
    (["--against", "x.json", "--vdd", "0.2"], "needs a supply range"),
])
def test_bad_input_stops_before_anything_is_written(args, message, capsys, tmp_path):
    given = {"--trials": "10", "--vdd": "0.1:0.4"}
    for key, value in zip(args[::2], args[1::2]):
        given[key] = value
    argv = ["dlp_1", "--cells-dir", str(CELLS), "--build-dir", str(tmp_path / "build"),
            "--out", str(tmp_path / "out.tsv"), "--summary", str(tmp_path / "summary.json")]
    for key, value in given.items():
        argv += [key, value]
    assert mc.main(argv) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_an_unknown_cell_is_refused(capsys, tmp_path):
    assert mc.main(["nosuch_1", "--trials", "5", "--vdd", "0.2", "--cells-dir", str(CELLS),
                    "--build-dir", str(tmp_path)]) == 2
    assert "unknown cell nosuch_1" in capsys.readouterr().err


def test_trial_seed_depends_on_run_seed_and_trial_alone():
    assert mc.trial_seed(1, 5) == mc.trial_seed(1, 5)
    seeds = {mc.trial_seed(run, trial) for run in range(3) for trial in range(100)}
    assert len(seeds) == 300
    assert all(1 <= seed < 2 ** 31 for seed in seeds)


def test_loop_nodes_are_named_for_the_benches_and_a_clash_fails(dlp_1):
    ports, transistors, loop = dlp_1
    renamed = retain.LatchLoop("s", "t", *(loop.inverter, loop.pull_up, loop.pull_down))
    plain = retain.Transistor("XMa", "s", "t", "VGND", "VNB", "nfet_01v8_lvt", 0.42, 0.15)
    assert mc.device_line(plain, plain.gate, renamed).startswith("XMa x y VGND VNB ")
    clashing = retain.Transistor("XMb", "y", "t", "VGND", "VNB", "nfet_01v8_lvt", 0.42, 0.15)
    with pytest.raises(mc.InputError, match="clash"):
        mc.device_line(clashing, clashing.gate, renamed)


def test_deck_uses_the_mismatch_section_and_opens_the_loop(dlp_1):
    text = mc.deck("dlp_1", *dlp_1, "ss")
    assert " ss_mm\n" in text and "Vloop y y_loop DC 0" in text
    assert "XMfp1 fp y_loop VPWR" in text and "XMsp y x VPWR" in text
    assert " ss\n" in mc.deck("dlp_1", *dlp_1, "ss", mismatch=False)


# search

class Fake(mc.Bench):
    """A bench whose answers come from a function of the supply."""

    def __init__(self, passes, resolution=mc.RESOLUTION):
        self.resolution = resolution
        self.asked = []
        self.answer = passes

    def passes(self, supply):
        self.asked.append(supply)
        return self.answer(supply)


@pytest.mark.parametrize("start", [None, 0.30, 0.19, 0.15])
def test_search_finds_the_boundary_from_any_start(start):
    fake = Fake(lambda v: v >= 0.1734)
    found = fake.lowest(fake.passes, 0.10, 0.40, start)
    assert 0.1734 <= found <= 0.1734 + mc.RESOLUTION


def test_search_is_not_fooled_by_a_pass_below_the_boundary():
    # lost from 0.150 to 0.1734, kept again below 0.150 as a latch that powers up into the value
    fake = Fake(lambda v: v >= 0.1734 or v < 0.150)
    assert 0.1734 <= fake.lowest(fake.passes, 0.10, 0.40) <= 0.1734 + mc.RESOLUTION


def test_search_ends_of_the_range():
    assert Fake(lambda v: True).lowest(lambda v: True, 0.10, 0.40) == 0.10
    assert Fake(lambda v: False).lowest(lambda v: False, 0.10, 0.40) == math.inf
    just_inside = Fake(lambda v: v >= 0.40 - 1e-9)
    assert 0.40 - mc.COARSE_STEP < just_inside.lowest(just_inside.passes, 0.10, 0.40) <= 0.40


# dwell

class FakePool:
    """Probe trials whose worse value settles once the dwell reaches a given time."""

    def __init__(self, settles):
        self.settles = settles

    def map(self, trials, dwell, span, with_dc=True):
        for trial in trials:
            moving = dwell < self.settles and trial.index == 3
            trial.vdd = [0.1, 0.17 + (0.001 * math.log2(dwell / mc.FIRST_DWELL) if moving else 0.03)]
        return trials


def test_dwell_is_the_first_doubling_that_changes_no_probe():
    dwell, steps = mc.settle_dwell(FakePool(0.016), 1, SPAN)
    assert dwell == pytest.approx(0.032)
    assert [len(changed) for _, changed in steps] == [1, 1, 1, 1, 0]


def test_dwell_that_settles_at_the_last_doubling_passes_and_one_later_fails():
    last = mc.FIRST_DWELL * 2 ** (mc.DOUBLINGS - 1)
    assert mc.settle_dwell(FakePool(last), 1, SPAN)[0] == pytest.approx(2 * last)
    with pytest.raises(spice.SpiceError, match="did not settle"):
        mc.settle_dwell(FakePool(2 * last), 1, SPAN)


# summaries

def _trials(pairs, bistable=None):
    return [mc.Trial(i, i + 1, list(pair), bistable[i] if bistable else max(pair)) for i, pair in enumerate(pairs)]


def test_dc_disagreement_just_past_one_step_is_listed_in_both_orders():
    pairs = [(0.1, 0.15 + 0.001 * (i % 30)) for i in range(40)]
    held = [max(p) for p in pairs]
    held[5] = pairs[5][1] + mc.RESOLUTION
    held[6] = pairs[6][1] + mc.RESOLUTION * 1.01
    held[7] = pairs[7][1] - mc.RESOLUTION * 1.01
    summary = mc.summarize(_trials(pairs, held), (0.10, 0.40), mc.RESOLUTION)
    assert [index for index, _, _ in summary["dc_disagreements"]] == [6, 7]


def test_a_failed_trial_is_reported_and_never_counted():
    trials = _trials([(0.1, 0.15 + 0.001 * i) for i in range(30)])
    trials[4].error = "ngspice stopped"
    trials[4].vdd = [math.nan, math.nan]
    summary = mc.summarize(trials, (0.10, 0.40), mc.RESOLUTION)
    assert summary["trials_failed"] == [(4, "ngspice stopped")]
    assert summary["q1"]["below_range"] + summary["dc_compared"] == 29
    one = mc.summarize_one([mc.Trial(0, 1, retained=[True, True]), mc.Trial(1, 2, error="x")], 0.3)
    assert one["good"] == 1 and one["failures"] == 0 and one["trials_failed"] == [(1, "x")]


def test_a_yield_without_failing_trial_is_an_extrapolation():
    kept = [mc.Trial(i, i, retained=[True, True], bistable=True) for i in range(50)]
    assert mc.summarize_one(kept, 0.3)["extrapolated"]
    kept[3].retained = [True, False]
    kept[3].bistable = False
    summary = mc.summarize_one(kept, 0.3)
    assert not summary["extrapolated"] and summary["yield"] == pytest.approx(0.98)
    assert summary["dc_disagreements"] == []


def test_trial_table_round_trip_and_garbled_rows(tmp_path):
    trials = _trials([(0.1, 0.15), (0.12, math.inf)])
    path = tmp_path / "trials.tsv"
    mc.write_trials(path, trials, (0.10, 0.40), "detenta mc test")
    again = mc.read_trials(path)
    assert [t.vdd for t in again] == [[0.1, 0.15], [0.12, math.inf]]
    path.write_text("# header\n0\t1\t0.1\tnot a number\t0.1\t0.1\t-\n")
    with pytest.raises(mc.InputError, match="not a trial row"):
        mc.read_trials(path)
    path.write_text("# header only\n")
    with pytest.raises(mc.InputError, match="no trials"):
        mc.read_trials(path)


@pytest.mark.parametrize("edge", [0.1734, 0.3979])
def test_the_butterfly_search_brackets_the_edge(monkeypatch, edge):
    monkeypatch.setattr(mc, "butterfly_bistable", lambda session, supply, data: supply >= edge + 0.002 * data)
    found = mc.butterfly_retention(None, 0.10, 0.40)
    assert edge + 0.002 <= found <= edge + 0.002 + mc.RESOLUTION
    assert mc.butterfly_retention(None, 0.10, edge) is None
    assert mc.butterfly_retention(None, edge + 0.01, 0.40) == edge + 0.01


# ngspice

def test_one_device_current_is_unchanged_across_the_supply_steps_of_a_trial(bench):
    probe = "@m.x1.xmsn.msky130_fd_pr__nfet_01v8_lvt[id]"

    def current():
        bench.session.command("alter Vdd dc = 0.5", "alter Vgate dc = 1", "alter Vdata dc = 0", "op")
        return bench.session.values(probe)[0]

    bench.draw(mc.trial_seed(1, 0))
    first = current()
    for supply in (0.25, 0.12, 0.18, 0.15):
        bench.retains(1, supply, DWELL)
        bench.holds(0, supply)
        assert current() == first
    bench.draw(mc.trial_seed(1, 1))
    assert abs(current() / first - 1) > 1e-3


def test_an_alter_that_ngspice_ignores_is_caught(bench, monkeypatch):
    bench.draw(mc.trial_seed(1, 0))
    bench.retains(1, 0.25, DWELL)
    command = bench.session.command

    def dropping(*lines):
        return command(*(line for line in lines if not line.startswith("alter @Vdd[pwl]")))

    monkeypatch.setattr(bench.session, "command", dropping)
    with pytest.raises(spice.SpiceError, match="dwelt at 0.25 V, not at the 0.2 V"):
        bench.retains(1, 0.2, DWELL)


def test_without_mismatch_the_transient_meets_the_butterfly(dlp_1, tmp_path):
    nominal = mc.Bench(mc.deck("dlp_1", *dlp_1, "tt", mismatch=False), tmp_path / "transient")
    try:
        trial = nominal.run(mc.Trial(0, 1), DWELL, (0.10, 0.40))
    finally:
        nominal.close()
    with spice.Session(mc.open_loop_deck("dlp_1", *dlp_1, "tt"), tmp_path / "butterfly") as session:
        search = Fake(None)
        butterfly = max(search.bisect(lambda v: mc.butterfly_bistable(session, v, data), 0.10, 0.40)
                        for data in (0, 1))
    print(f"no mismatch, tt: transient {max(trial.vdd):.4f} V, butterfly {butterfly:.4f} V")
    assert abs(max(trial.vdd) - butterfly) <= mc.RESOLUTION
    assert abs(trial.bistable_vdd - butterfly) <= mc.RESOLUTION


def test_same_seed_gives_the_same_trials_on_any_number_of_workers(dlp_1, tmp_path):
    text = mc.deck("dlp_1", *dlp_1, "tt")
    one, _ = mc.run(text, tmp_path / "one", 4, 7, SPAN, 1, DWELL, mc.RESOLUTION, "one worker")
    three, _ = mc.run(text, tmp_path / "three", 4, 7, SPAN, 3, DWELL, mc.RESOLUTION, "three workers")
    assert [(t.vdd, t.bistable_vdd, t.error) for t in one] == [(t.vdd, t.bistable_vdd, t.error) for t in three]
    assert len({max(t.vdd) for t in one}) > 1


def test_progress_in_a_log_is_a_line_per_tenth():
    import io

    stream = io.StringIO()
    progress = mc.Progress("run", stream)
    for done in range(1, 301):
        progress(done, 300)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 11 and lines[0].startswith("run: 1/300") and lines[-1].startswith("run: 300/300 trials,") and "s left" in lines[-1]
    stream = io.StringIO()
    probes = mc.Progress("dwell", stream, tenths=False)
    for done in range(1, 9):
        probes(done, 8)
    assert stream.getvalue().splitlines() == [stream.getvalue().splitlines()[-1]] and "8/8" in stream.getvalue()


# the kit's minimum width

def _fake_models(root, text):
    continuous = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    (continuous.parent / "sky130.lib.spice").write_text("* fake kit\n")
    if text is not None:
        (continuous / "models_fet.spice").write_text(text)


def test_min_width_takes_the_narrowest_bin_of_that_device(tmp_path, monkeypatch):
    _fake_models(tmp_path, ".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b\n+ wmin = 1E-6\n+ wmin = 3.6E-7\n.ends\n"
                           ".subckt  sky130_fd_pr__pfet_01v8  d g s b\n+ wmin = 5E-7\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.min_width("nfet_01v8_lvt") == 0.36
    assert kit.min_width("pfet_01v8") == 0.5


@pytest.mark.parametrize("text,message", [
    (None, "device models .* are missing"),
    (".subckt  sky130_fd_pr__pfet_01v8  d g s b\n+ wmin = 5E-7\n.ends\n", "no subcircuit"),
    (".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b\n+ lmin = 1.5E-7\n.ends\n", "no wmin"),
])
def test_min_width_fails_on_a_missing_or_garbled_model_file(tmp_path, monkeypatch, text, message):
    _fake_models(tmp_path, text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=message):
        kit.min_width("nfet_01v8_lvt")


def test_read_back_is_not_monotonic_below_the_retention_vdd(bench):
    # trial 1 of seed 1 at tt keeps Q = 1 at 0.13 V, loses it at 0.152 V and keeps it from 0.16 V up
    bench.draw(mc.trial_seed(1, 1))
    kept = {supply: bench.retains(1, supply, 0.1) for supply in (0.13, 0.152, 0.17)}
    print(f"trial 1 of seed 1, Q = 1, dwell 0.1 s: {kept}")
    assert kept == {0.13: True, 0.152: False, 0.17: True}
