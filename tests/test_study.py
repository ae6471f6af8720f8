import json
import math

import pytest

from detenta import mc, retain, study

from conftest import CELLS

COMMITTED = CELLS.parent / "reports" / "retention_study.json"

# distinct per stored value, so a swap between them shows
Q0 = {"mean": 0.16, "sigma": 0.02, "fourth_moment": 3 * 0.02 ** 4}
Q1 = {"mean": 0.19, "sigma": 0.03, "fourth_moment": 4 * 0.03 ** 4}


# holding a short run against the study

def _entry(sizing="2.5,1,2.5,1", trials=2000):
    return {"sizing": sizing, "trials": trials, "span": [0.1, 0.4], "resolution": 0.001, "dwell": 0.008,
            "q0": dict(Q0), "q1": dict(Q1)}


def _study(path, runs=None):
    path.write_text(json.dumps({"generator": "test", "runs": runs or {"own/tt": _entry()}}))
    return study.read_study(path)


def _run(mean0=Q0["mean"], sigma0=Q0["sigma"], mean1=Q1["mean"], sigma1=Q1["sigma"], trials=300):
    return {"span": [0.1, 0.4], "resolution": 0.001, "trials_run": trials, "trials_failed": [],
            "q0": {"mean": mean0, "sigma": sigma0}, "q1": {"mean": mean1, "sigma": sigma1}}


def _bounds(moments, trials=300, study_trials=2000):
    # four standard errors, as the specification's short Monte-Carlo row gives them
    scale = math.sqrt(1 / trials + 1 / study_trials)
    sigma, moment = moments["sigma"], moments["fourth_moment"]
    return 4 * sigma * scale, 4 * math.sqrt(moment - sigma ** 4) / (2 * sigma) * scale


def test_each_value_is_held_against_its_own_moments(tmp_path):
    reference = _study(tmp_path / "study.json")
    assert study.hold(_run(), reference, "own/tt") == []
    swapped = _run(mean0=Q1["mean"], sigma0=Q1["sigma"], mean1=Q0["mean"], sigma1=Q0["sigma"])
    assert len(study.hold(swapped, reference, "own/tt")) == 4


@pytest.mark.parametrize("value", [0, 1])
def test_hold_bounds_just_inside_and_just_past_on_each_side(tmp_path, value):
    reference = _study(tmp_path / "study.json")
    moments = (Q0, Q1)[value]
    mean_bound, sigma_bound = _bounds(moments)

    def run(mean, sigma):
        given = _run()
        given[f"q{value}"] = {"mean": mean, "sigma": sigma}
        return given

    for sign in (1, -1):
        mean, sigma = moments["mean"], moments["sigma"]
        assert study.hold(run(mean + sign * 0.999 * mean_bound, sigma), reference, "own/tt") == []
        assert len(study.hold(run(mean + sign * 1.001 * mean_bound, sigma), reference, "own/tt")) == 1
        assert study.hold(run(mean, sigma + sign * 0.999 * sigma_bound), reference, "own/tt") == []
        assert len(study.hold(run(mean, sigma + sign * 1.001 * sigma_bound), reference, "own/tt")) == 1


def test_hold_fails_on_a_missing_entry_span_or_resolution(tmp_path):
    reference = _study(tmp_path / "study.json")
    assert study.hold(_run(), reference, "B/ss") == ["the study has no usable entry B/ss: KeyError('B/ss')"]

    other = _run()
    other["span"] = [0.1, 0.35]
    assert len(study.hold(other, reference, "own/tt")) == 1
    assert "span [0.1, 0.35]" in study.hold(other, reference, "own/tt")[0]

    other = _run()
    other["resolution"] = 0.002
    assert len(study.hold(other, reference, "own/tt")) == 1
    assert "resolution 0.002" in study.hold(other, reference, "own/tt")[0]

    no_moments = _run()
    del no_moments["q0"]["mean"]
    assert study.hold(no_moments, reference, "own/tt") == [
        "Q=0: the run has no mean and sigma (trials above the range)"]


GONE = object()


@pytest.mark.parametrize("where,what,figure,message", [
    ("q0", "sigma", "0.02x", "Q=0: the study's sigma '0.02x' is not a positive number"),
    ("q1", "sigma", 0, "Q=1: the study's sigma 0 is not a positive number"),
    ("q0", "sigma", -0.02, "Q=0: the study's sigma -0.02 is not a positive number"),
    ("q1", "fourth_moment", 0.0, "Q=1: the study's fourth moment 0.0 is not a positive number"),
    ("q1", "fourth_moment", None, "Q=1: the study's fourth moment None is not a positive number"),
    ("q0", "mean", "nan", "Q=0: the study's mean 'nan' is not a number"),
    ("q0", "mean", [0.16], "Q=0: the study's mean [0.16] is not a number"),
    ("q1", "mean", GONE, "own/tt, Q=1: the study has no mean, sigma and fourth moment"),
    ("q1", "fourth_moment", GONE, "own/tt, Q=1: the study has no mean, sigma and fourth moment"),
    (None, "q0", GONE, "own/tt, Q=0: the study has no mean, sigma and fourth moment"),
    (None, "trials", "2000x", "no usable entry own/tt"),
    (None, "trials", 0, "0 trials"),
    (None, "span", [0.1], "span [0.1]"),
    (None, "span", 0.1, "no usable entry own/tt"),
    (None, "resolution", 0, "resolution 0"),
    (None, "resolution", "1 mV", "no usable entry own/tt"),
], ids=["sigma_garbled", "sigma_zero", "sigma_negative", "moment_zero", "moment_null", "mean_nan", "mean_list",
        "mean_missing", "moment_missing", "value_missing", "trials_garbled", "trials_zero", "span_short",
        "span_scalar", "resolution_zero", "resolution_garbled"])
def test_a_garbled_study_figure_is_one_fault(tmp_path, where, what, figure, message):
    entry = _entry()
    given = entry[where] if where else entry
    if figure is GONE:
        del given[what]
    else:
        given[what] = figure
    reference = _study(tmp_path / "study.json", {"own/tt": entry})

    with pytest.raises(study.StudyError) as raised:
        study.usable(reference, "own/tt")
    assert message in str(raised.value)
    faults = study.hold(_run(), reference, "own/tt")
    assert len(faults) == 1 and message in faults[0] and "\n" not in faults[0]


@pytest.mark.parametrize("text", [None, "", "{not json", "[]", '{"runs": 3}', '{"generator": "x"}'])
def test_a_missing_or_garbled_study_fails(tmp_path, text):
    path = tmp_path / "study.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_study(path)


def test_the_study_run_is_found_by_its_widths(tmp_path):
    reference = _study(tmp_path / "study.json")
    reference["runs"]["A/tt"] = dict(reference["runs"]["own/tt"], sizing="1.5,1,1,1.5")
    assert study.key_for(reference, "1.5,1,1,1.5", "tt") == "A/tt"
    assert study.key_for(reference, "2.5,1.0,2.5,1", "tt") == "own/tt"
    with pytest.raises(study.StudyError, match="0 runs"):
        study.key_for(reference, "1.5,1,1,1.5", "ss")
    with pytest.raises(study.StudyError, match="0 runs"):
        study.key_for(reference, "1.5,1,1,1.6", "tt")
    reference["runs"]["again/tt"] = dict(reference["runs"]["A/tt"])
    with pytest.raises(study.StudyError, match="2 runs"):
        study.key_for(reference, "1.5,1,1,1.5", "tt")
    reference["runs"]["again/tt"]["sizing"] = "wide"
    with pytest.raises(study.StudyError, match="don't all state a sizing"):
        study.key_for(reference, "1.5,1,1,1.5", "tt")


# the committed study

def test_the_committed_study_names_the_run_that_ci_holds():
    reference = study.read_study(COMMITTED)
    _, _, loop = retain.latch(CELLS, "dlp_1")
    key = study.key_for(reference, retain.sizing_of(loop), "tt")
    entry = study.usable(reference, key)
    assert entry["span"] == [0.10, 0.40] and entry["resolution"] == 0.001 and entry["trials"] >= 2000


def test_the_study_fits_meet_the_count_where_one_trial_in_ten_fails():
    reference = study.read_study(COMMITTED)
    for key, entry in reference["runs"].items():
        check = entry["check"]
        print(f"{key}: at {check['vdd']:.4f} V the fits give {check['fitted_yield']:.4f}, "
              f"the count {check['counted_yield']:.4f}")
        # a factor of 2 on the failures would move the fitted yield by 0.1
        assert abs(check["fitted_yield"] - check["counted_yield"]) < 0.03


# the committed figures from a study's results

def _result_run(sizing, q0, q1, trials_run=2000, failed=()):
    return {"sizing": sizing, "trials_run": trials_run, "trials_failed": [list(f) for f in failed],
            "resolution": 0.001, "dwell": 0.016, "model_point": 0.175, "point": 0.218, "empirical_point": 0.217,
            "check": {"vdd": 0.182, "counted_yield": 0.909, "fitted_yield": 0.903},
            "q0": dict(q0, tail_mean=0.2, below_range=3), "q1": dict(q1, tail_sigma=0.01, above_range=0)}


def test_the_reference_keeps_each_value_and_run_apart():
    other = {"mean": 0.11, "sigma": 0.024, "fourth_moment": 1.8e-6}
    results = {"command": "detenta study --workers 6", "model_command": "detenta study --model-only",
               "cell": "dlp_1", "span": [0.1, 0.4],
               "runs": {"A/tt": _result_run("1.5,1,1,1.5", Q0, Q1, failed=[(5, "no convergence")]),
                        "B/ss": _result_run("1.5,1,1.5,1", other, Q0)}}
    found = study.reference(results)
    assert found["generator"] == "detenta study --workers 6, model figures from detenta study --model-only"
    assert found["cell"] == "dlp_1" and set(found["runs"]) == {"A/tt", "B/ss"}
    first = found["runs"]["A/tt"]
    assert first["q0"] == Q0 and first["q1"] == Q1
    assert found["runs"]["B/ss"]["q0"] == other and found["runs"]["B/ss"]["q1"] == Q0
    assert first["trials"] == 1999 and first["sizing"] == "1.5,1,1,1.5" and first["span"] == [0.1, 0.4]
    assert (first["resolution"], first["dwell"], first["model_point"], first["point"]) == (0.001, 0.016, 0.175, 0.218)
    assert study.usable(found, "A/tt")["q1"] == Q1


def test_a_reference_written_by_the_study_holds_a_run_at_its_moments(tmp_path):
    results = {"command": "detenta study", "cell": "dlp_1", "span": [0.1, 0.4],
               "runs": {"A/tt": _result_run("1.5,1,1,1.5", Q0, Q1)}}
    path = tmp_path / "retention_study.json"
    path.write_text(json.dumps(study.reference(results)))
    reference = study.read_study(path)
    key = study.key_for(reference, "1.5,1,1,1.5", "tt")
    assert study.hold(_run(), reference, key) == []
    assert len(study.hold(_run(mean0=Q1["mean"], mean1=Q0["mean"]), reference, key)) == 2


# detenta mc --against

def _own_sizing():
    _, _, loop = retain.latch(CELLS, "dlp_1")
    return retain.sizing_of(loop)


def _against(tmp_path, against, extra=()):
    out = tmp_path / "out"
    out.mkdir()
    argv = ["dlp_1", "--trials", "10", "--vdd", "0.10:0.40", "--cells-dir", str(CELLS),
            "--build-dir", str(tmp_path / "build"), "--out", str(out / "trials.tsv"),
            "--summary", str(out / "summary.json"), "--against", str(against), *extra]
    return argv, out


def _study_text(kind):
    entry = _entry(sizing=_own_sizing())
    if kind == "no run at the sizing":
        entry["sizing"] = "4.5,3,4.5,3"
    elif kind == "no run at the corner":
        return json.dumps({"runs": {"own/ss": entry}})
    elif kind == "garbled sigma":
        entry["q0"]["sigma"] = "0.02x"
    elif kind == "zero sigma":
        entry["q1"]["sigma"] = 0
    elif kind == "other span":
        entry["span"] = [0.1, 0.35]
    elif kind == "other resolution":
        entry["resolution"] = 0.002
    return json.dumps({"runs": {"own/tt": entry}})


REFUSED = [
    ("missing", "can't read the study"),
    ("not json", "can't read the study"),
    ("no runs", "holds no study runs"),
    ("no run at the sizing", "0 runs at sizing"),
    ("no run at the corner", "0 runs at sizing"),
    ("garbled sigma", "sigma '0.02x' is not a positive number"),
    ("zero sigma", "sigma 0 is not a positive number"),
    ("other span", "are not the study's [0.1, 0.35]"),
    ("other resolution", "are not the study's [0.1, 0.4] and 0.002"),
]


@pytest.mark.parametrize("kind,message", REFUSED, ids=[kind.replace(" ", "_") for kind, _ in REFUSED])
def test_a_bad_study_is_refused_before_any_trial(tmp_path, monkeypatch, capsys, kind, message):
    def run(*args, **kwargs):
        raise AssertionError("a trial ran")

    monkeypatch.setattr(mc, "run", run)
    path = tmp_path / "study.json"
    if kind == "not json":
        path.write_text("{not json")
    elif kind == "no runs":
        path.write_text('{"generator": "detenta study"}')
    elif kind != "missing":
        path.write_text(_study_text(kind))
    argv, out = _against(tmp_path, path)

    assert mc.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("detenta mc: ") and message in captured.err
    assert len(captured.err.strip().splitlines()) == 1
    assert list(out.iterdir()) == [] and not (tmp_path / "build").exists()


def _summary(mean0, mean1, sigma0=Q0["sigma"], sigma1=Q1["sigma"]):
    moments = {"below_range": 0, "above_range": 0, "tail_error": "not fitted"}
    return {"dwell": 0.008, "dwell_note": "as given", "trials_run": 300, "trials_failed": [],
            "q0": dict(moments, mean=mean0, sigma=sigma0), "q1": dict(moments, mean=mean1, sigma=sigma1),
            "point": None, "empirical_point": 0.2, "dc_compared": 300, "dc_disagreements": [],
            "seconds": 1.0, "workers": 1, "rate": 300.0, "resolution": 0.001, "span": [0.1, 0.4]}


@pytest.mark.parametrize("offset,code", [(0.0, 0), (0.1, 1)], ids=["within", "outside"])
def test_a_run_is_held_against_the_study_after_its_trials(tmp_path, monkeypatch, capsys, offset, code):
    monkeypatch.setattr(mc, "run", lambda *args, **kwargs: ([], _summary(Q0["mean"] + offset, Q1["mean"])))
    path = tmp_path / "study.json"
    path.write_text(_study_text("good"))
    argv, out = _against(tmp_path, path)

    assert mc.main(argv) == code
    captured = capsys.readouterr()
    assert "held against the study's own/tt" in captured.out
    assert len(captured.err.strip().splitlines()) == (1 if offset else 0)
    assert sorted(p.name for p in out.iterdir()) == ["summary.json", "trials.tsv"]


# the study's report

def _report_run(model_point, nominal, probit=0.22, edge=None, disagreements=()):
    points = {"v_il": 0.13, "v_oh": 0.18, "v_ih": 0.18, "v_ol": 0.02, "alpha0": 1e-3}
    shifts = {"1+": 0.1, "1-": -0.04, "2+": 0.1, "2-": -0.03}
    return {
        "sizing": "1.5,1,1,1.5", "model_point": model_point, "model_edge": edge,
        "model_at_edge": edge is not None and abs(model_point - edge) < 1e-4, "point": probit,
        "empirical_point": probit, "nominal": nominal, "dwell": 0.008, "dc_disagreements": list(disagreements),
        "dc_compared": 10, "trials_failed": [], "check": None,
        "model_curve": [(0.16, None), (0.18, 0.999), (0.2, 1.0)],
        "model_seconds": 1.0, "seconds": 10.0, "worse": [0.15, 0.16, 0.17, 0.18, 0.19, 0.2],
        "q0": {}, "q1": {},
        "steps": {"low": 0.08, "high": 0.4, "loop_alone": 0.13, "eq18_simulated": 0.12, "eq18_model": 0.08,
                  "edge_simulated": 0.165, "edge_model": 0.17, "at": 0.2, "simulated": [points, points],
                  "model": [points, points], "margins_simulated": None, "margins_model": None,
                  "x_model": -0.711, "x_from_simulated_alpha": -0.712, "x_simulated": [(-0.71, None), (-0.72, -0.71)],
                  "shifts_simulated": shifts, "shifts_model": None},
    }


def _results(runs):
    return {"command": "detenta study", "trials": 6, "seed": 1, "workers": 1, "span": [0.1, 0.4],
            "model_command": "detenta study --model-only", "runs": runs}


def _table(text, heading):
    """The body rows of the first table under heading, as lists of cells."""
    lines = text.splitlines()
    start = lines.index(heading)
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    assert rows and rows[1][0].startswith("---")
    return rows[2:]


def _misses(text):
    lines = text.splitlines()
    return [line for line in lines[lines.index("## Misses") + 1:] if line.strip()]


def test_the_verdict_holds_20_mv_either_way():
    # model - Monte-Carlo of +19.9, -19.9, +20.1 and -20.1 mV
    runs = {"A/tt": _report_run(0.2199, 0.15, probit=0.2), "B/tt": _report_run(0.1801, 0.15, probit=0.2),
            "C/tt": _report_run(0.2201, 0.15, probit=0.2), "first/tt": _report_run(0.1799, 0.15, probit=0.2)}
    text = study.report(_results(runs))
    rows = _table(text, "## VDD at 99.9 %")
    assert rows[:4] == [
        ["A", "tt", "0.2199", "0.2000", "0.2000", "+19.9", "yes"],
        ["B", "tt", "0.1801", "0.2000", "0.2000", "-19.9", "yes"],
        ["C", "tt", "0.2201", "0.2000", "0.2000", "+20.1", "no"],
        ["first", "tt", "0.1799", "0.2000", "0.2000", "-20.1", "no"],
    ]
    assert rows[4] == ["A", "ss", "not run", "", "", "", ""]
    assert _misses(text) == ["- `release:study:model_vs_mc:C/tt`: model 0.2201 V, Monte-Carlo 0.2000 V",
                             "- `release:study:model_vs_mc:first/tt`: model 0.1799 V, Monte-Carlo 0.2000 V"]


def test_every_run_within_20_mv_leaves_no_miss():
    runs = {"A/tt": _report_run(0.2199, 0.15, probit=0.2), "B/tt": _report_run(0.1801, 0.15, probit=0.2)}
    assert _misses(study.report(_results(runs))) == ["None."]


@pytest.mark.parametrize("points,expected", [
    ({"A": 0.2, "B": 0.1}, "B < A"),
    ({"A": 0.1, "B": 0.2}, "A < B"),
    ({"first": 0.15, "C": 0.12, "A": 0.18, "B": 0.17}, "C < first < B < A"),
    ({"A": 0.17, "B": 0.18, "C": 0.12, "first": 0.15}, "C < first < A < B"),
    ({"A": None, "B": 0.2, "C": 0.1}, "C < B"),
    ({"A": None}, "none"),
], ids=["descending", "ascending", "four", "four_again", "one_unknown", "all_unknown"])
def test_the_ordering_puts_the_lowest_vdd_first(points, expected):
    assert study.ordering(points) == expected


@pytest.mark.parametrize("swap", [False, True], ids=["a_lower", "b_lower"])
def test_the_report_orders_model_and_monte_carlo_each_by_its_own_vdd(swap):
    low, high = (0.18, 0.17) if swap else (0.17, 0.18)
    runs = {"A/tt": _report_run(low, 0.15, probit=0.24), "B/tt": _report_run(high, 0.15, probit=0.22)}
    rows = _table(study.report(_results(runs)), "## Stability ordering (lowest VDD at 99.9 % first)")
    assert rows[0] == ["tt", "B < A" if swap else "A < B", "B < A"]
    assert rows[1] == ["ss", "none", "none"]


# retention VDD minus DC bistable VDD of +10, -25, +5 mV and one above the range, then +30 and -25 mV
@pytest.mark.parametrize("disagreements,largest,listed", [
    ([(3, 0.20, 0.19), (7, 0.15, 0.175), (9, 0.21, 0.205), (11, math.inf, 0.3)], "25.0",
     "3 (+10.0), 7 (-25.0), 9 (+5.0), 11 (above range)"),
    ([(11, math.inf, 0.3), (9, 0.21, 0.205), (7, 0.15, 0.175), (3, 0.20, 0.19)], "25.0",
     "11 (above range), 9 (+5.0), 7 (-25.0), 3 (+10.0)"),
    ([(3, 0.23, 0.20), (7, 0.15, 0.175)], "30.0", "3 (+30.0), 7 (-25.0)"),
    ([(7, 0.15, 0.175), (3, 0.23, 0.20)], "30.0", "7 (-25.0), 3 (+30.0)"),
], ids=["negative_largest", "negative_largest_reversed", "positive_largest", "positive_largest_reversed"])
def test_the_checks_give_the_largest_dc_difference_of_either_sign(disagreements, largest, listed):
    runs = {"A/tt": _report_run(0.17, 0.15, disagreements=disagreements), "B/tt": _report_run(0.17, 0.15)}
    text = study.report(_results(runs))
    rows = _table(text, "## Checks")
    assert rows[0] == ["A", "tt", "no fit", f"{10 - len(disagreements)} of 10 agree within one step, "
                       f"largest difference {largest} mV", "0"]
    assert rows[1] == ["B", "tt", "no fit", "10 of 10 agree within one step", "0"]
    assert f"- A/tt: {listed}" in text.splitlines()
    assert not any(line.startswith("- B/tt") for line in text.splitlines())


@pytest.mark.parametrize("order", [(0.1689, 0.1700), (0.1700, 0.1689), (0.1691, 0.1700), (0.1700, 0.1691)])
def test_the_report_marks_a_model_point_below_the_butterfly_in_either_order(tmp_path, order):
    first, second = order
    results = _results({"A/tt": _report_run(first, second, edge=first), "B/tt": _report_run(second, first)})
    text = study.report(results)
    rows = _table(text, "## Where the model loses its accuracy")
    below = {row[0]: row[-1] for row in rows if row[1] == "tt"}
    assert below == {"A": "yes" if first < second - 0.001 else "no", "B": "yes" if second < first - 0.001 else "no"}
    assert _table(text, "## VDD at 99.9 %")[0][2] == f"{first:.4f} (validity edge)"
    study.plot(results, "tt", tmp_path / "tt.png")
    assert (tmp_path / "tt.png").stat().st_size > 0
