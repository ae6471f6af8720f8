import math
import re

import numpy as np
import pytest

from detenta import fit, kit, spice

SUPPLY = (0.10, 0.25, 0.05)
BENCHES = {
    "nfet": fit.Bench("nfet_01v8_lvt", 0.42, 0.15),
    "pfet": fit.Bench("pfet_01v8", 1.05, 0.15),
    "nfet stack": fit.Bench("nfet_01v8_lvt", 0.42, 0.15, stack=True),
    "pfet stack": fit.Bench("pfet_01v8", 1.05, 0.15, stack=True),
}
# thermal voltage at 25 C from the SI constants, kept apart from the module's
THERMAL_VOLTAGE = 1.380649e-23 * 298.15 / 1.602176634e-19


def sweeps_of(benches, process, build_dir):
    results = fit.load_or_fit_many(list(benches.values()), process, SUPPLY, build_dir)
    sweeps = [fit.load_sweep(b.device, process, b.w, b.l, b.stack, build_dir) for b in benches.values()]
    return {name: (result, data) for name, result, data in zip(benches, results, sweeps)}


@pytest.fixture(scope="module")
def tt_build(tmp_path_factory):
    """One ngspice process for the four benches at tt."""
    build_dir = tmp_path_factory.mktemp("build")
    sweeps_of(BENCHES, "tt", build_dir)
    return build_dir


@pytest.fixture(scope="module")
def tt_fits(tt_build):
    return sweeps_of(BENCHES, "tt", tt_build)


@pytest.fixture(scope="module")
def skewed_fits(tmp_path_factory):
    """Plain nfet and pfet at both skewed corners, one ngspice process each."""
    build_dir = tmp_path_factory.mktemp("build")
    plain = {name: BENCHES[name] for name in ("nfet", "pfet")}
    return {process: sweeps_of(plain, process, build_dir) for process in ("fs", "sf")}


@pytest.fixture
def no_spice(monkeypatch):
    def refuse(*args, **kwargs):
        raise spice.SpiceError("this test must not run ngspice")

    monkeypatch.setattr(spice, "run", refuse)


# Eq. (1) with these values stands in for ngspice's currents
FAKE_SUPPLY = (0.10, 0.15, 0.05)
FAKE_BENCH = fit.Bench("nfet_01v8_lvt", 0.42, 0.15)
FAKE_N, FAKE_K, FAKE_ETA = 1.3, 4e-15, 0.06
FAKE_OFF, FAKE_ON = 2e-12, 3e-7


def fake_files():
    """What the deck's wrdata lines write for FAKE_BENCH at FAKE_SUPPLY: VGS, VDS, supply and current."""
    files = {}
    vgs = fit.gate_voltages()
    for index, rail in enumerate((0.10, 0.15)):
        drains = np.round(0.01 * np.arange(1, round(rail / 0.01) + 1), 9)
        gate, drain = np.tile(vgs, len(drains)), np.repeat(drains, len(vgs))
        current = (FAKE_K * 0.42 / 0.15 * np.exp((gate + FAKE_ETA * drain) / (FAKE_N * THERMAL_VOLTAGE))
                   * (1 - np.exp(-drain / THERMAL_VOLTAGE)))
        files[f"sweep{index}.txt"] = np.column_stack([gate, drain, np.full(len(gate), rail), current])
    files["on_off.txt"] = np.array([[0.0, 0.5, FAKE_OFF], [0.5, 0.5, FAKE_ON]])
    return files


class FakeSpice:
    """Writes fake_files(), after edit, where ngspice would have."""

    def __init__(self):
        self.runs = 0
        self.edit = None

    def __call__(self, deck, folder, timeout=None):
        assert deck.count("wrdata sweep") == 2 and "i(Vm0)" in deck and "i(Vm1)" not in deck
        self.runs += 1
        files = fake_files()
        if self.edit:
            self.edit(files)
        for name, rows in files.items():
            np.savetxt(folder / name, rows, fmt="%.8e")
        return ""


@pytest.fixture
def fake_spice(monkeypatch):
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run", fake)
    return fake


def synthetic_sweep(log_current, vds=(0.3, 0.6)):
    vgs = fit.gate_voltages()
    vds = np.array(vds)
    return fit.Sweep("nfet_01v8_lvt", "tt", "tt", 1.0, 0.5, False, vgs, vds,
                     np.exp(log_current(vgs[None, :], vds[:, None])), 1e-7, 1e-12, "")


# fit against the sweep

def one_supply(data, supply):
    """The curves of one supply of a sweep, as a sweep of their own."""
    rows = np.isclose(data.supply, supply)
    return fit.Sweep(data.device, data.process, data.section, data.w, data.l, data.stack, data.vgs,
                     data.vds[rows], data.current[rows], data.on_current, data.off_current, data.deck,
                     supply=data.supply[rows])


@pytest.mark.parametrize("name", BENCHES)
def test_fit_agrees_with_a_hand_calculation_from_two_points(tt_fits, name):
    # at the top supply alone, because a stack's current moves with the supply on its clock gate
    _, pooled = tt_fits[name]
    data = one_supply(pooled, SUPPLY[1])
    result = fit.fit_sweep(data, SUPPLY)
    mask = fit.subthreshold(data.vgs, data.vds, data.current, data.supply)
    log_current = np.log(data.current)
    low, top = 0, len(data.vds) - 1

    # n from two gate voltages at the top drain voltage
    kept = np.flatnonzero(mask[top])
    first, last = kept[0], kept[-1]
    n = (data.vgs[last] - data.vgs[first]) / (THERMAL_VOLTAGE * (log_current[top, last] - log_current[top, first]))

    # eta from a straight line through every drain voltage at one gate voltage, because a
    # stack's log current bends with the drain voltage and two points would catch one end of it
    common = np.flatnonzero(mask.all(axis=0))
    gate = common[len(common) // 2]
    without_drain_factor = log_current[:, gate] - np.log(1 - np.exp(-data.vds / THERMAL_VOLTAGE))
    rise = np.polyfit(data.vds, without_drain_factor, 1)[0]
    eta = n * THERMAL_VOLTAGE * rise

    # k from one point with the fitted n and eta
    vgs, vds = data.vgs[gate], data.vds[low]
    k = data.current[low, gate] / (
        data.w / data.l * math.exp((vgs + result.eta * vds) / (result.n * THERMAL_VOLTAGE))
        * (1 - math.exp(-vds / THERMAL_VOLTAGE)))

    print(f"\n{name} at tt, supply {SUPPLY[1]:g} V: fit n {result.n:.4f} k {result.k:.4e} eta {result.eta:.4f}; "
          f"hand n {n:.4f} from VGS {data.vgs[first]:.3f} and {data.vgs[last]:.3f} at VDS {data.vds[top]:.2f}, "
          f"eta {eta:.4f} from VDS {data.vds[low]:.2f} to {data.vds[top]:.2f} at VGS {vgs:.3f}, k {k:.4e}")
    # Two points see their own stretch of the curve, whose slope drifts by a
    # few per cent across the range, so the hand values differ from the fit
    # by several per cent, most for eta (a small difference of two logs)
    # and k (one point's residual). A factor of 2 (-50 % or +100 %) or a
    # lost W/L (2.8 or 7) lands far outside the bounds.
    assert n == pytest.approx(result.n, rel=0.10)
    assert eta == pytest.approx(result.eta, rel=0.20)
    assert k == pytest.approx(result.k, rel=0.15)


@pytest.mark.parametrize("name", BENCHES)
def test_fitted_model_reproduces_the_subthreshold_points(tt_fits, name):
    result, data = tt_fits[name]
    mask = fit.subthreshold(data.vgs, data.vds, data.current, data.supply)
    vgs, vds = np.meshgrid(data.vgs, data.vds)
    error = np.log(data.current[mask]) - np.log(result.current(vgs[mask], vds[mask]))
    rms = float(np.sqrt(np.mean(error ** 2)))
    print(f"\n{name} at tt: RMS ln-error {rms:.4f}, largest {np.abs(error).max():.3f}, {mask.sum()} points")
    assert rms == pytest.approx(result.rms_log, rel=1e-6)
    assert result.points == mask.sum()
    # An ln-error of 0.1 moves a trip voltage of the latch model by n vT 0.1,
    # about 4 mV, small beside the 20 mV by which the model and Monte-Carlo
    # must agree. The fits reach 0.03 to 0.05 at tt and 0.07 for the nMOS
    # stack at ss.
    assert rms < 0.1


@pytest.mark.parametrize("name", BENCHES)
def test_the_fit_keeps_gates_inside_their_supply(tt_fits, name):
    result, data = tt_fits[name]
    assert 0 <= result.vgs_range[0] < result.vgs_range[1] <= result.vds_range[1]
    assert fit.DRAIN_STEP <= result.vds_range[0] < result.vds_range[1] <= SUPPLY[1]
    assert np.all(data.vds <= data.supply + 1e-9)
    assert result.section == "tt" and result.supply == SUPPLY
    assert 1 < result.n < 2.5 and 0 < result.eta < 0.3


def test_a_stack_is_weaker_than_one_device(tt_fits):
    for device in ("nfet", "pfet"):
        assert tt_fits[f"{device} stack"][1].on_current < tt_fits[device][1].on_current


def test_the_off_current_carries_no_gmin(tt_fits):
    # the bound is the current that the default gmin alone would add
    assert tt_fits["nfet"][1].off_current < 0.5e-12


def test_the_default_gmin_adds_a_current_the_size_of_the_off_current(tmp_path):
    # one off nfet_01v8_lvt, solved with the default gmin and again with the fit deck's
    deck = "\n".join([
        "* off current against gmin",
        f'.lib "{kit.combined_lib()}" {kit.section("tt")}',
        f".temp {fit.TEMPERATURE_C:g}",
        ".option abstol=1e-17 reltol=1e-5",
        "Vd d 0 0.5",
        "Vm d dm 0",
        "XM dm 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        "wrdata default_gmin.txt i(Vm)",
        "option gmin=1e-15",
        "op",
        "wrdata low_gmin.txt i(Vm)",
        ".endc",
        ".end",
    ])
    spice.run(deck, tmp_path, timeout=fit.SPICE_TIMEOUT)
    with_default = spice.read_wrdata(tmp_path / "default_gmin.txt", 2)[0, -1]
    off_current = spice.read_wrdata(tmp_path / "low_gmin.txt", 2)[0, -1]
    added = with_default - off_current
    print(f"\nnfet_01v8_lvt W = 1 um, L = 0.15 um, tt, {fit.TEMPERATURE_C:g} C, VDS = 0.5 V, VGS = 0: "
          f"{with_default:.3e} A with the default gmin, {off_current:.3e} A with gmin = 1e-15 S, "
          f"{added:.3e} A added")
    assert off_current > 0
    assert 0.3 < added / off_current < 3


def test_skewed_corner_names_follow_the_devices(skewed_fits):
    """R15: our fs (kit section sf) has the fast nMOS and the slow pMOS."""
    on = {(process, name): fits[name][1].on_current for process, fits in skewed_fits.items() for name in fits}
    print("\non currents at W = 0.42 (nfet) and 1.05 (pfet) um: "
          + ", ".join(f"{name} {process} {current:.3e} A" for (process, name), current in on.items()))
    assert skewed_fits["fs"]["nfet"][0].section == "sf"
    assert skewed_fits["sf"]["nfet"][0].section == "fs"
    assert on["fs", "nfet"] > on["sf", "nfet"]
    assert on["fs", "pfet"] < on["sf", "pfet"]


# stored results

def test_a_stored_fit_is_reused_only_for_the_same_inputs(tt_fits, tt_build, no_spice):
    bench = BENCHES["pfet stack"]
    stored = fit.load_or_fit(bench.device, "tt", bench.w, bench.l, True, "0.10:0.25", tt_build)
    assert stored == tt_fits["pfet stack"][0]
    assert fit.FitResult.from_json(stored.to_json()) == stored
    with pytest.raises(spice.SpiceError, match="must not run"):
        fit.load_or_fit(bench.device, "tt", bench.w, bench.l, True, "0.10:0.20", tt_build)
    with pytest.raises(spice.SpiceError, match="must not run"):
        fit.load_or_fit(bench.device, "tt", 1.0, bench.l, True, "0.10:0.25", tt_build)


@pytest.mark.parametrize("edit", ["other bench", "no bench"])
def test_a_fit_stored_by_another_bench_is_made_again(tt_fits, tt_build, no_spice, tmp_path, edit):
    import json
    import shutil

    bench = BENCHES["nfet stack"]
    json_path, npz_path = fit.paths(bench, "tt", tt_build)
    build = tmp_path / "build"
    (build / "fit").mkdir(parents=True)
    shutil.copy(npz_path, build / "fit" / npz_path.name)
    stored = json.loads(json_path.read_text())
    if edit == "other bench":
        stored["bench"] = "drain from 0.15 V, clock gate tied to the drain"
    else:
        del stored["bench"]
    (build / "fit" / json_path.name).write_text(json.dumps(stored))
    with pytest.raises(spice.SpiceError, match="must not run"):
        fit.load_or_fit(bench.device, "tt", bench.w, bench.l, True, "0.10:0.25", build)


def test_the_command_prints_the_fit_and_the_currents(tt_fits, tt_build, no_spice, capsys):
    result, data = tt_fits["nfet"]
    code = fit.main(["--dev", "nfet_01v8_lvt", "--vdd", "0.10:0.25", "--w", "0.42",
                     "--build-dir", str(tt_build)])
    out = capsys.readouterr().out
    assert code == 0
    assert f"n    {result.n:.4f}" in out
    assert f"k    {result.k:.4e} A" in out
    assert f"eta  {result.eta:.4f}" in out
    assert f"{result.points} points" in out
    assert f"on   {data.on_current:.4e} A" in out
    assert f"off  {data.off_current:.4e} A" in out
    assert "nfet_01v8_lvt_tt_w0.42_l0.15.json" in out


# ngspice output

def fake_fit(build_dir):
    return fit.load_or_fit_many([FAKE_BENCH], "tt", FAKE_SUPPLY, build_dir)[0]


def test_the_sweep_files_give_the_fit_of_their_currents(tmp_path, fake_spice):
    result = fake_fit(tmp_path)
    data = fit.load_sweep(FAKE_BENCH.device, "tt", 0.42, 0.15, False, tmp_path)
    assert fake_spice.runs == 1
    assert result.n == pytest.approx(FAKE_N, rel=1e-5)
    assert result.k == pytest.approx(FAKE_K, rel=1e-5)
    assert result.eta == pytest.approx(FAKE_ETA, rel=1e-5)
    # gates from 0 V up to the supply: 21 on each of the ten curves at 0.10 V, 31 on the fifteen at 0.15 V
    assert result.points == 21 * 10 + 31 * 15
    assert data.current.shape == (25, 121)
    assert data.on_current == FAKE_ON and data.off_current == FAKE_OFF


def drop_last_row(files):
    files["sweep1.txt"] = files["sweep1.txt"][:-1]


def repeat_last_row(files):
    files["sweep1.txt"] = np.vstack([files["sweep1.txt"], files["sweep1.txt"][-1:]])


def swap_rows(first, second):
    def edit(files):
        files["sweep0.txt"][[first, second]] = files["sweep0.txt"][[second, first]]
    return edit


def supply_of_the_other_curve(files):
    files["sweep1.txt"][:, 2] = 0.10


def keep_on_off_rows(*rows):
    def edit(files):
        files["on_off.txt"] = files["on_off.txt"][list(rows)]
    return edit


def set_value(name, row, column, value):
    def edit(files):
        files[name][row, column] = value
    return edit


@pytest.mark.parametrize("edit, error, message", [
    (drop_last_row, spice.SpiceError, r"sweep1\.txt: 1814 rows where the sweep has 1815"),
    (repeat_last_row, spice.SpiceError, r"sweep1\.txt: 1816 rows where the sweep has 1815"),
    # two gate voltages of one curve, then one gate voltage of two curves
    (swap_rows(3, 4), spice.SpiceError, r"sweep0\.txt: the voltages are not the grid of the deck"),
    (swap_rows(3, 3 + 121), spice.SpiceError, r"sweep0\.txt: the voltages are not the grid of the deck"),
    (supply_of_the_other_curve, spice.SpiceError, r"sweep1\.txt: the voltages are not the grid of the deck"),
    (keep_on_off_rows(0), spice.SpiceError, r"on_off\.txt: not the on and off points of the deck"),
    (keep_on_off_rows(1), spice.SpiceError, r"on_off\.txt: not the on and off points of the deck"),
    (keep_on_off_rows(1, 0), spice.SpiceError, r"on_off\.txt: not the on and off points of the deck"),
    (keep_on_off_rows(0, 1, 1), spice.SpiceError, r"on_off\.txt: not the on and off points of the deck"),
    (set_value("sweep0.txt", 5, 3, 0.0), fit.FitError, "the drain current of the sweep is not positive"),
    (set_value("sweep1.txt", -1, 3, -1e-9), fit.FitError, "the drain current of the sweep is not positive"),
    (set_value("on_off.txt", 0, 2, 0.0), fit.FitError, "the on and off currents must be positive"),
    (set_value("on_off.txt", 1, 2, -1e-7), fit.FitError, "the on and off currents must be positive"),
], ids=["short", "long", "gate order", "drain order", "supply", "no on row", "no off row", "on before off",
        "three rows", "zero current", "negative current", "zero off current", "negative on current"])
def test_a_wrong_sweep_file_stops_the_fit_and_stores_nothing(tmp_path, fake_spice, edit, error, message):
    fake_spice.edit = edit
    with pytest.raises(error, match=message):
        fake_fit(tmp_path)
    json_path, npz_path = fit.paths(FAKE_BENCH, "tt", tmp_path)
    assert not json_path.exists() and not npz_path.exists()


@pytest.mark.parametrize("lost", ["npz", "json"])
def test_a_stored_fit_missing_a_file_is_made_again(tmp_path, fake_spice, lost):
    first = fake_fit(tmp_path)
    assert fake_fit(tmp_path) == first and fake_spice.runs == 1

    json_path, npz_path = fit.paths(FAKE_BENCH, "tt", tmp_path)
    (npz_path if lost == "npz" else json_path).unlink()
    assert fake_fit(tmp_path) == first
    assert fake_spice.runs == 2
    assert json_path.is_file() and npz_path.is_file()


# fit on made-up data

def test_fit_recovers_the_parameters_of_exact_data():
    n, k, eta = 1.4, 2e-14, 0.08

    def log_current(vgs, vds):
        return (math.log(k * 2) + (vgs + eta * vds) / (n * THERMAL_VOLTAGE)
                + np.log(1 - np.exp(-vds / THERMAL_VOLTAGE)))

    result = fit.fit_sweep(synthetic_sweep(log_current), (0.3, 0.6, 0.3))
    assert result.n == pytest.approx(n, rel=1e-6)
    assert result.k == pytest.approx(k, rel=1e-6)
    assert result.eta == pytest.approx(eta, rel=1e-6)
    assert result.rms_log < 1e-6
    assert result.vgs_range == (0.0, 0.6) and result.vds_range == (0.3, 0.6)
    assert result.points == 61 + 121


@pytest.mark.parametrize("steep_first", [True, False])
def test_the_steepest_part_of_a_curve_is_kept_wherever_it_lies(steep_first):
    # slopes of 30 and 10 per volt on either side of VGS = 0.3
    def log_current(vgs, vds):
        steep, shallow = (30, 10) if steep_first else (10, 30)
        return np.where(vgs < 0.3, steep * vgs, steep * 0.3 + shallow * (vgs - 0.3)) + 0 * vds

    data = synthetic_sweep(log_current, vds=(0.6, 0.6001))
    mask = fit.subthreshold(data.vgs, data.vds, data.current)
    kept = data.vgs[mask[0]]
    if steep_first:
        assert kept.min() == 0 and kept.max() == pytest.approx(0.295)
    else:
        assert kept.min() == pytest.approx(0.305) and kept.max() == pytest.approx(0.6)


@pytest.mark.parametrize("order", [(20, 30), (30, 20)])
def test_each_curve_is_judged_by_its_own_steepest_slope(order):
    # a straight line on each curve, of a different slope: every point is kept
    def log_current(vgs, vds):
        return np.where(vds < 0.5, order[0], order[1]) * vgs

    data = synthetic_sweep(log_current)
    mask = fit.subthreshold(data.vgs, data.vds, data.current)
    assert mask[0].sum() == 61 and mask[1].sum() == 121


def test_a_leakage_floor_is_left_out():
    def log_current(vgs, vds):
        return np.log(np.exp(25 * vgs) * 1e-12 + 3e-12) + 0 * vds

    data = synthetic_sweep(log_current)
    mask = fit.subthreshold(data.vgs, data.vds, data.current)
    assert not mask[:, data.vgs < 0.05].any()
    assert mask[1, data.vgs > 0.15].all()


# deck

def test_the_deck_sweeps_the_kits_devices_at_25_c():
    benches = [BENCHES["nfet"], BENCHES["pfet stack"]]
    text = fit.deck(benches, "fs", SUPPLY)
    lines = text.splitlines()
    assert f'.lib "{kit.combined_lib()}" sf' in lines
    assert ".temp 25" in lines
    assert "set num_threads=1" in lines
    # one sweep per supply, the drain from 10 mV up to that supply
    for index, supply in enumerate((0.1, 0.15, 0.2, 0.25)):
        at = lines.index(f"alter Vs dc = {supply:g}")
        assert lines[at + 1] == f"dc Vg 0 0.6 0.005 Vd 0.01 {supply:g} 0.01"
        assert lines[at + 2].startswith(f"wrdata sweep{index}.txt v(dn) v(sn) ")
    assert "XD0 d0 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" in lines
    # the pMOS stack: data device at the rail, clock device's gate at the supply (mirrored)
    assert "XD1 x1 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.05 l=0.15" in lines
    assert "XC1 d1 sp x1 0 sky130_fd_pr__pfet_01v8 w=1.05 l=0.15" in lines
    assert "Es sp 0 sn 0 -1" in lines


def test_the_drains_under_a_supply_reach_it():
    np.testing.assert_allclose(fit.drains_under(0.1), np.arange(1, 11) * 0.01)
    np.testing.assert_allclose(fit.drains_under(0.105), np.arange(1, 11) * 0.01)
    assert fit.drains_under(0.25)[-1] == 0.25


def test_a_curve_keeps_gates_up_to_its_own_supply():
    def log_current(vgs, vds):
        return 20 * vgs + 0 * vds

    data = synthetic_sweep(log_current, vds=(0.1, 0.1))
    data.supply = np.array([0.1, 0.3])
    mask = fit.subthreshold(data.vgs, data.vds, data.current, data.supply)
    assert data.vgs[mask[0]].max() == pytest.approx(0.1)
    assert data.vgs[mask[1]].max() == pytest.approx(0.3)


def test_the_drain_grid_follows_the_range():
    np.testing.assert_allclose(fit.drain_voltages((0.15, 0.6, 0.05)), np.arange(10) * 0.05 + 0.15)
    np.testing.assert_allclose(fit.drain_voltages((0.2, 0.5, 0.1)), [0.2, 0.3, 0.4, 0.5])
    np.testing.assert_allclose(fit.drain_voltages((0.2, 0.45, 0.1)), [0.2, 0.3, 0.4])
    assert fit.parse_supply("0.15:0.6") == (0.15, 0.6, 0.05)
    assert fit.parse_supply("0.2:0.5:0.1") == (0.2, 0.5, 0.1)


# kit

def test_pelgrom_reads_the_kit():
    assert kit.pelgrom("nfet_01v8_lvt") == 5.456e-3
    assert kit.pelgrom("pfet_01v8") == 5.856e-3
    assert kit.pelgrom("sky130_fd_pr__pfet_01v8") == 5.856e-3


def fake_kit(root, global_text):
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* fake kit\n")
    (combined / "continuous" / "models_global.spice").write_text(global_text)


def test_pelgrom_needs_the_exact_parameter(tmp_path, monkeypatch):
    # pfet_01v8_lvt's name begins with pfet_01v8's, and must not stand in for it
    fake_kit(tmp_path, ".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n"
                       "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 7.0e-03\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.pelgrom("nfet_01v8_lvt") == 7.0e-3
    with pytest.raises(kit.KitError, match="does not set sw_mm_vth0_sky130_fd_pr__pfet_01v8$"):
        kit.pelgrom("pfet_01v8")


def test_pelgrom_needs_a_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pelgrom("nfet_01v8_lvt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="combined model library .* is missing"):
        kit.combined_lib()


def test_pelgrom_knows_only_the_librarys_devices():
    for name in ("nfet_9v9", "nfet_01v8", "nokit_fd_pr__nfet_01v8_lvt"):
        with pytest.raises(kit.KitError, match="unknown device"):
            kit.pelgrom(name)


def test_sections_name_the_skewed_corners_by_their_devices():
    assert [kit.section(p) for p in ("tt", "ss", "ff", "fs", "sf")] == ["tt", "ss", "ff", "sf", "fs"]
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.section("typical")


# command input

@pytest.mark.parametrize("arguments, message", [
    (["--dev", "nfet_9v9"], "unknown device 'nfet_9v9'"),
    (["--dev", "nokit_fd_pr__nfet_01v8_lvt"], "unknown device 'nokit_fd_pr__nfet_01v8_lvt'"),
    (["--vdd", "0.6:0.15"], "reversed"),
    (["--vdd", "0.3:0.3"], "empty"),
    (["--vdd", "0.15:0.6:0"], "step .* must be positive"),
    (["--vdd", "0.15:0.6:-0.05"], "step .* must be positive"),
    (["--vdd", "0:0.6"], "above 0 V"),
    (["--vdd", "-0.1:0.6"], "above 0 V"),
    (["--vdd", "0.15:1.9"], "at most 1.8 V"),
    (["--vdd", "0.15:1.8001"], "at most 1.8 V"),
    (["--vdd", "0.15:0.6:0.0001"], "at least 1 mV"),
    (["--vdd", "0.15:0.6:0.00099"], "at least 1 mV"),
    (["--vdd", "0.15:0.18"], "one drain voltage"),
    (["--vdd", "0.15"], "LO:HI or LO:HI:STEP"),
    (["--vdd", "low:high"], "LO:HI or LO:HI:STEP"),
    (["--w", "0"], "W must be a positive length"),
    (["--w", "-0.42"], "W must be a positive length"),
    (["--l", "0"], "L must be a positive length"),
    (["--l", "nan"], "L must be a positive length"),
    (["--w", "wide"], "invalid float value"),
    (["--corner", "typical"], "unknown corner 'typical'"),
    (["--vdd", None], "--vdd"),
])
def test_bad_input_stops_with_exit_code_2(tmp_path, no_spice, capsys, arguments, message):
    given = {"--dev": "nfet_01v8_lvt", "--vdd": "0.15:0.6"}
    given.update(zip(arguments[::2], arguments[1::2]))
    argv = [f"{option}={value}" for option, value in given.items() if value is not None]
    code = fit.main(argv + ["--build-dir", str(tmp_path / "build")])
    err = capsys.readouterr().err
    assert code == 2
    assert err.startswith("detenta fit: ")
    assert re.search(message, err), err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("vdd, supply", [("0.15:1.8", (0.15, 1.8, 0.05)), ("0.15:0.6:0.001", (0.15, 0.6, 0.001))],
                         ids=["up to 1.8 V", "1 mV step"])
def test_a_range_up_to_1v8_in_steps_down_to_1_mv_is_taken(tmp_path, no_spice, capsys, vdd, supply):
    # 1.8 V is the kit's model limit for these devices
    assert fit.parse_supply(vdd) == supply
    code = fit.main(["--dev", "nfet_01v8_lvt", "--vdd", vdd, "--build-dir", str(tmp_path)])
    assert code == 1
    assert "must not run ngspice" in capsys.readouterr().err


def test_a_failed_simulation_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "NGSPICE", "ngspice_not_installed")
    code = fit.main(["--dev", "pfet_01v8", "--vdd", "0.15:0.6", "--build-dir", str(tmp_path)])
    assert code == 1
    assert "ngspice_not_installed is not on PATH" in capsys.readouterr().err


def test_a_missing_kit_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    code = fit.main(["--dev", "pfet_01v8", "--vdd", "0.15:0.6", "--build-dir", str(tmp_path)])
    assert code == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
