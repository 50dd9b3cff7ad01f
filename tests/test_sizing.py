"""Sizing sweep tests"""

import itertools
import json
import sys
from pathlib import Path

import pytest

from tools import sizing

DIGEST = "58b8a2af3d"


# Size table

TABLE = """
[[point]]
name = "leaves"
note = "the leaves as they stand"

[[point]]
name = "wide"
base = "leaves"
sizes = { MO1 = [240, 0.5, 48], R1 = [16] }

[[point]]
name = "wider"
base = "wide"
every_row = true
sizes = { MO1 = [320, 0.5, 64], MO1_REP = [64, 0.5, 11] }

[[sweep]]
name = "o2"
base = "wide"
note = "O2 and its replica short"
vary = [
  { "MO2 MO2_REP" = [40, 0.15, 8] },
  { "MO2 MO2_REP" = [60, 0.15, 12], R1 = [20] },
]

[[sweep]]
name = "c1"
base = "leaves"
grid = { "MO2 MO2_REP" = [[40, 0.5, 8], [40, 0.15, 8]], MO1 = [[180, 0.5, 36], [240, 0.5, 48], [320, 0.5, 64]] }
"""

LEAVES_POINT = '[[point]]\nname = "leaves"\n'


def read(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return sizing.read_table(path)


def test_points_and_sweeps_in_order(tmp_path):
    points = read(tmp_path, TABLE)
    assert list(points) == ["leaves", "wide", "wider", "o2.1", "o2.2"] + [f"c1.{i}" for i in range(1, 7)]


def test_point_takes_sizes_of_its_base(tmp_path):
    points = read(tmp_path, TABLE)
    assert points["leaves"].sizes == {}
    assert points["leaves"].note == "the leaves as they stand"
    assert points["wide"].sizes == {"MO1": [240, 0.5, 48], "R1": [16]}
    assert points["wider"].sizes == {"MO1": [320, 0.5, 64], "R1": [16], "MO1_REP": [64, 0.5, 11]}
    assert points["wider"].every_row
    assert not points["wide"].every_row


def test_vary_sweep_adds_each_change_to_its_base(tmp_path):
    points = read(tmp_path, TABLE)
    assert points["o2.1"].sizes == {"MO1": [240, 0.5, 48], "R1": [16], "MO2 MO2_REP": [40, 0.15, 8]}
    assert points["o2.2"].sizes == {"MO1": [240, 0.5, 48], "R1": [20], "MO2 MO2_REP": [60, 0.15, 12]}
    assert points["o2.2"].note == "O2 and its replica short"

    # Check the base point is left as it was
    assert points["wide"].sizes == {"MO1": [240, 0.5, 48], "R1": [16]}


def test_grid_sweep_takes_every_combination_in_order(tmp_path):
    points = read(tmp_path, TABLE)
    output_two = [[40, 0.5, 8], [40, 0.15, 8]]
    output_one = [[180, 0.5, 36], [240, 0.5, 48], [320, 0.5, 64]]
    expected = [{"MO2 MO2_REP": two, "MO1": one} for two, one in itertools.product(output_two, output_one)]
    assert [points[f"c1.{i}"].sizes for i in range(1, 7)] == expected


@pytest.mark.parametrize("text, message", [
    ('[[points]]\nname = "leaves"\n', r"unknown tables \['points'\]"),
    (LEAVES_POINT + '[[sweep]]\nname = "o2"\nbase = "leaves"\nvary = [{ R1 = [16] }]\ngrid = { R1 = [[16]] }\n',
     "sweep o2 has both vary and grid"),
    (LEAVES_POINT + '[[sweep]]\nname = "o2"\nbase = "leaves"\n', "sweep o2 has neither vary nor grid"),
    (LEAVES_POINT + '[[sweep]]\nname = "o2"\nbase = "nominal"\nvary = [{ R1 = [16] }]\n',
     "sweep o2 has no base point 'nominal'"),
    (LEAVES_POINT + LEAVES_POINT, r"a point needs a name of its own \('leaves'\)"),
    ('[[point]]\nnote = "no name"\n', "a point needs a name of its own"),
    (LEAVES_POINT + '[[point]]\nname = "o2.1"\n[[sweep]]\nname = "o2"\nbase = "leaves"\nvary = [{ R1 = [16] }]\n',
     "point o2.1 is defined twice"),
    (LEAVES_POINT + '[[sweep]]\nname = "o2"\nbase = "leaves"\nvary = [{ R1 = [16] }]\n' * 2,
     "point o2.1 is defined twice"),
])
def test_table_refuses(tmp_path, text, message):
    with pytest.raises(sizing.SizingError, match=message):
        read(tmp_path, text)


def test_point_with_missing_base_is_refused(tmp_path):
    # The tool stops here with a KeyError that main reports
    with pytest.raises((sizing.SizingError, KeyError), match="nominal"):
        read(tmp_path, LEAVES_POINT + '[[point]]\nname = "wide"\nbase = "nominal"\n')


# Leaf editing

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def transistor(symbol, x, y, name, w, l, nf, model):
    """A transistor instance as xschem writes it, with the kit symbol's junction expressions."""
    return (
        f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\n"
        f"W={w}\nL={l}\nnf={nf}\nmult=1\n"
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
        f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}\n"
    )


OUTPUT_LEAF = (
    HEADER
    + transistor("pfet_01v8_lvt", 400, -400, "MO1", 180, 0.5, 36, "pfet_01v8_lvt")
    + transistor("pfet_01v8_lvt", 700, -400, "MO1_REP", 50.42, 0.5, 8, "pfet_01v8_lvt")
    + "C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -500 0 0 {name=C1 model=cap_mim_m3_1 W=20.7 L=20.7 MF=1 spiceprefix=X}\n"
    + "C {sky130_fd_pr/res_high_po_1p41.sym} 960 -380 0 0 {name=R1\nL=16\nmodel=res_high_po_1p41\nspiceprefix=X\nmult=1}\n"
    + "C {devices/lab_pin.sym} 420 -460 0 1 {name=p6 lab=vdd}\n"
)

INPUT_LEAF = HEADER + transistor("nfet_01v8_lvt", 300, -300, "MN1", 20, 1, 4, "nfet_01v8_lvt")

R1_BLOCK = "{name=R1\nL=16\nmodel=res_high_po_1p41\nspiceprefix=X\nmult=1}"


def leaves():
    return {"follower_input.sch": INPUT_LEAF, "follower_output.sch": OUTPUT_LEAF}


def changed(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("name, values, old, new", [
    ("MO1", [240, 0.75, 48], "name=MO1\nW=180\nL=0.5\nnf=36\n", "name=MO1\nW=240\nL=0.75\nnf=48\n"),
    ("MO1_REP", [33.61, 0.5, 6], "name=MO1_REP\nW=50.42\nL=0.5\nnf=8\n", "name=MO1_REP\nW=33.61\nL=0.5\nnf=6\n"),
    ("R1", [12.5], "name=R1\nL=16\n", "name=R1\nL=12.5\n"),
    ("C1", [25, 18.4], "name=C1 model=cap_mim_m3_1 W=20.7 L=20.7 MF=1", "name=C1 model=cap_mim_m3_1 W=25 L=18.4 MF=1"),
])
def test_set_size_changes_only_the_named_instance(name, values, old, new):
    edited = leaves()
    sizing.set_size(edited, name, values)
    assert edited == {"follower_input.sch": INPUT_LEAF, "follower_output.sch": changed(OUTPUT_LEAF, old, new)}


def test_write_leaves_changes_every_name_of_a_key(tmp_path):
    source, target = tmp_path / "source", tmp_path / "target"
    source.mkdir()
    target.mkdir()
    for leaf, text in leaves().items():
        (source / leaf).write_text(text)

    sizing.write_leaves(source, target, {"MO1 MO1_REP": [320, 0.5, 64], "MN1": [24, 1, 6]})
    output = changed(OUTPUT_LEAF, "name=MO1\nW=180\nL=0.5\nnf=36\n", "name=MO1\nW=320\nL=0.5\nnf=64\n")
    output = changed(output, "name=MO1_REP\nW=50.42\nL=0.5\nnf=8\n", "name=MO1_REP\nW=320\nL=0.5\nnf=64\n")
    assert (target / "follower_output.sch").read_text() == output
    assert (target / "follower_input.sch").read_text() == changed(INPUT_LEAF, "W=20\nL=1\nnf=4\n", "W=24\nL=1\nnf=6\n")

    # Check the source leaves are left as they were
    assert (source / "follower_output.sch").read_text() == OUTPUT_LEAF
    assert (source / "follower_input.sch").read_text() == INPUT_LEAF


@pytest.mark.parametrize("name, values, message", [
    ("MO9", [40, 0.5, 8], "instance MO9 is in 0 leaves"),
    ("MO", [40, 0.5, 8], "instance MO is in 0 leaves"),
    ("MO1", [240, 0.5], "MO1 takes a list of W/L/nf, \\[240, 0.5\\] was given"),
    ("R1", [16, 2], "R1 takes a list of L, \\[16, 2\\] was given"),
    ("C1", [25], "C1 takes a list of W/L, \\[25\\] was given"),
])
def test_set_size_refuses(name, values, message):
    edited = leaves()
    with pytest.raises(sizing.SizingError, match=message):
        sizing.set_size(edited, name, values)
    assert edited == leaves()


def test_set_size_refuses_instance_in_two_leaves():
    edited = leaves()
    edited["follower_input.sch"] += f"C {{sky130_fd_pr/res_high_po_1p41.sym}} 600 -300 0 0 {R1_BLOCK}\n"
    before = dict(edited)
    with pytest.raises(sizing.SizingError, match="instance R1 is in 2 leaves"):
        sizing.set_size(edited, "R1", [12])
    assert edited == before


def test_set_size_refuses_bare_number():
    with pytest.raises(sizing.SizingError):
        sizing.set_size(leaves(), "R1", 16)


# Figure lines

FAKE_SIGNOFF = """\
import json
import sys
from pathlib import Path

# Print figure lines and write run logs as the spec beside this script gives them
spec = json.loads(Path(__file__).with_suffix(".json").read_text())
arguments = sys.argv[1:]
bench = arguments[2]
out = Path(arguments[arguments.index("--out") + 1])
with Path(__file__).with_suffix(".calls").open("a") as calls:
    calls.write(" ".join(arguments) + "\\n")
samples = int(arguments[arguments.index("--samples") + 1])
for corner in arguments[arguments.index("--corner") + 1].split(","):
    text = spec["lines"].get(bench, {}).get(corner)
    if text is not None:
        print(f"{bench} {corner}: {text}")
    text = spec["lines"].get(bench, {}).get(f"{corner} mismatch")
    if samples and text is not None:
        print(f"{bench} {corner} mismatch: {text}")
    log = spec["logs"].get(f"{bench}/{corner}")
    if log is not None:
        (out / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
        (out / "spec" / bench / corner / "run.log").write_text(log)
print(f"row {bench}, missed on the schematic: 1 (at least 2) at tt")
print(f"Not a sign-off. Schematic of follower_amp; runs in {out}/spec")
sys.exit(1)
"""

RUN_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: No compatibility mode selected!
mn1_low_id_ua = 1.81643E-05
mo1_mid_id_ua = 39.9315
mcp2_high_margin_mv = -191.321
level = 1 2
mcp2_high_id_ua = 19.8218
"""

LOG_FIGURES = {"mn1_low_id_ua": 1.81643e-05, "mo1_mid_id_ua": 39.9315, "mcp2_high_margin_mv": -191.321,
               "mcp2_high_id_ua": 19.8218}

NOTHING_FOUND = ("the measure error_in found nothing, and other figures rest on it; "
                 "see runs_follow/spec/follow/ff_hot/run.log")


def fake_signoff(folder, lines, logs=None):
    script = folder / "fake_signoff"
    script.write_text(f"#!{sys.executable}\n" + FAKE_SIGNOFF)
    script.chmod(0o755)
    script.with_suffix(".json").write_text(json.dumps({"lines": lines, "logs": logs or {}}))
    return str(script)


def calls(signoff):
    return Path(signoff).with_suffix(".calls").read_text().splitlines()


def test_parse_figures():
    assert sizing.parse_figures("gbw_min_mhz=14.193, gbw_spread=1.2687, gbw_min_at_mv=1700") == {
        "gbw_min_mhz": 14.193, "gbw_spread": 1.2687, "gbw_min_at_mv": 1700.0}
    assert sizing.parse_figures("mn1_low_id_ua=1.8241e-05") == {"mn1_low_id_ua": 1.8241e-05}


@pytest.mark.parametrize("text", ["gbw_min_mhz=14.193, gbw_spread=wide", NOTHING_FOUND])
def test_parse_figures_refuses(text):
    with pytest.raises(sizing.SizingError, match="unreadable figure"):
        sizing.parse_figures(text)


def test_log_figures_reads_name_number_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RUN_LOG)
    assert sizing.log_figures(log) == LOG_FIGURES


def test_log_figures_refuses_missing_log(tmp_path):
    with pytest.raises(sizing.SizingError, match="run.log is missing"):
        sizing.log_figures(tmp_path / "run.log")


def test_run_bench_reads_figure_lines(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    root = tmp_path / "point"
    root.mkdir()
    signoff = fake_signoff(tmp_path, {
        "loop": {"tt": "gbw_min_mhz=14.193, gbw_spread=1.2687", "ss_cold": "gbw_min_mhz=14.571, gbw_spread=1.2223"},
        "follow": {"tt": "error_mv=0.59683"},
    })

    figures, errors = sizing.run_bench(root, "loop", "follower", ["tt", "ss_cold"], 0, 6, signoff)
    assert errors == {}
    assert figures == {"tt": {"gbw_min_mhz": 14.193, "gbw_spread": 1.2687},
                       "ss_cold": {"gbw_min_mhz": 14.571, "gbw_spread": 1.2223}}
    assert calls(signoff) == [
        "sim signoff/sizing_follower.toml loop --corner tt,ss_cold --samples 0 -j 2 --out runs_loop --schematic"]
    assert (root / "loop.log").read_text().startswith("loop tt: gbw_min_mhz=14.193, gbw_spread=1.2687\n")


def test_run_bench_reads_shortened_line_from_run_log(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    root = tmp_path / "point"
    root.mkdir()
    signoff = fake_signoff(tmp_path, {"op_table": {
        "tt": "mn1_low_id_ua=1.8164e-05, mo1_mid_id_ua=39.932 and 102 more",
        "ss_cold": "mn1_low_id_ua=8.7886e-08, mo1_mid_id_ua=20.11",
    }}, {"op_table/tt": RUN_LOG})

    figures, errors = sizing.run_bench(root, "op_table", "follower_schematic", ["tt", "ss_cold"], 0, 6, signoff)
    assert figures == {"tt": LOG_FIGURES, "ss_cold": {"mn1_low_id_ua": 8.7886e-08, "mo1_mid_id_ua": 20.11}}
    assert calls(signoff) == [
        "sim signoff/sizing_follower_schematic.toml op_table --corner tt,ss_cold --samples 0 -j 2 --out runs_op_table"]


# Failed runs

def every_corner():
    """Figure lines of the three benches of a point at each of their corners."""
    return {
        "loop": {corner: f"gbw_min_mhz={10 + i}, gbw_spread=1.25, gbw_peak_mhz=17.9"
                 for i, corner in enumerate(sizing.CORNERS + [sizing.CROSSING["name"]] + sizing.COLD)},
        "follow": {corner: f"error_max=0.0031435, error_mv={1 + i}, error_at_mv=101.16"
                   for i, corner in enumerate(sizing.CORNERS)},
        "op_table": {corner: "mn1_low_id_ua=1.8e-05, mo1_mid_id_ua=39.93" for corner in sizing.CORNERS},
        "handover": {"ss_cold": "ring_gain=0.011, tail_max_ua=45.5, overlap_mv=95"},
        "model": {"ss_cold": "model_settle_ns=100, transistor_settle_ns=104, settle_error_pct=3.846"},
    }


def run_point(tmp_path, monkeypatch, lines, mismatch_samples=0):
    monkeypatch.chdir(tmp_path)
    root = tmp_path / "point"
    root.mkdir()
    monkeypatch.setattr(sizing, "prepare", lambda point: root)
    point = sizing.Point("o2.1", {"MO2 MO2_REP": [40, 0.15, 8]}, mismatch_samples=mismatch_samples)
    return sizing.run_point(point, 6, fake_signoff(tmp_path, lines)), root


def test_point_missing_a_corner_is_recorded_as_failed(tmp_path, monkeypatch):
    lines = every_corner()
    del lines["follow"]["fs_hot"]
    point, root = run_point(tmp_path, monkeypatch, lines)

    assert point.failures == [f"follow at fs_hot printed no figure line (see {root / 'follow.log'})"]
    assert point.figures["tt"] == {"gbw": 10.0, "spread": 1.25, "follow": 1.0, "follow_at": 101.16, "idle": 39.93}
    assert point.figures["fs_hot"] == {"gbw": 14.0, "spread": 1.25, "idle": 39.93}
    assert point.figures["ss_cold_rc_low"] == {"gbw": 15.0, "spread": 1.25}
    line = sizing.record_line(point, DIGEST)
    assert line.startswith(f"o2.1 leaves={DIGEST} sizes{{MO2,MO2_REP=40/0.15/8}} tt{{gbw=10 spread=1.25 follow=1 ")
    assert line.endswith(f" failed{{follow at fs_hot printed no figure line (see {root / 'follow.log'})}}")
    assert sizing.summary(point).endswith(", 1 runs failed")


@pytest.mark.parametrize("text", [NOTHING_FOUND, "error_max=0.0020414 and 3 more"], ids=["nothing_found", "no_log"])
def test_unreadable_corner_is_recorded_as_failed(tmp_path, monkeypatch, text):
    lines = every_corner()
    lines["follow"]["ff_hot"] = text
    point, _ = run_point(tmp_path, monkeypatch, lines)
    assert len(point.failures) == 1
    assert "follow" in point.failures[0] and "ff_hot" in point.failures[0]
    assert point.figures["ff_hot"]["gbw"] == 12.0


# Record

TYPICAL = {"gbw": 14.19, "spread": 1.269, "pm": 70.39, "gm": 13.2, "follow": 0.5968}
SLOW_FAST = {"gbw": 9.097, "spread": 1.446, "pm": 79.73, "gm": 13.59, "follow": 3.144}
CROSSING = {"gbw": 17.11, "spread": 1.196, "pm": 56.09, "gm": 10.87}


def figures_point(tt, fs_hot, fs_hot_first):
    corners = [("ss_cold_rc_low", CROSSING), ("fs_hot", fs_hot), ("tt", tt)]
    if not fs_hot_first:
        corners = [corners[0], corners[2], corners[1]]
    return sizing.Point("o2.1", {"MO2 MO2_REP": [40, 0.15, 8], "R1": [16]},
                        figures={corner: dict(figures) for corner, figures in corners})


@pytest.mark.parametrize("fs_hot_first", [True, False])
def test_record_line(fs_hot_first):
    point = figures_point(TYPICAL, SLOW_FAST, fs_hot_first)
    assert sizing.record_line(point, DIGEST) == (
        f"o2.1 leaves={DIGEST} sizes{{MO2,MO2_REP=40/0.15/8 R1=16}} "
        "tt{gbw=14.19 spread=1.269 pm=70.39 gm=13.2 follow=0.5968} "
        "fs_hot{gbw=9.097 spread=1.446 pm=79.73 gm=13.59 follow=3.144} "
        "ss_cold_rc_low{gbw=17.11 spread=1.196 pm=56.09 gm=10.87}")


@pytest.mark.parametrize("fs_hot_first", [True, False])
@pytest.mark.parametrize("worst_corner", ["fs_hot", "tt"])
def test_summary_picks_the_worst(worst_corner, fs_hot_first):
    tt, fs_hot = dict(TYPICAL), dict(SLOW_FAST)
    if worst_corner == "tt":
        tt["gbw"], fs_hot["gbw"] = fs_hot["gbw"], tt["gbw"]
    point = figures_point(tt, fs_hot, fs_hot_first)
    assert sizing.summary(point) == (
        f"o2.1: gbw 9.097 {worst_corner}, spread 1.446 fs_hot, pm 70.39 tt, gm 13.2 tt, follow 3.144 fs_hot, "
        "rc_low pm 56.1 gm 10.9")


def test_point_without_figures():
    point = sizing.Point("o2.1", {}, failures=["netlists of o2.1 failed: no leaf"])
    assert sizing.record_line(point, DIGEST) == (
        f"o2.1 leaves={DIGEST} sizes{{}} failed{{netlists of o2.1 failed: no leaf}}")
    assert sizing.summary(point) == "o2.1: FAILED, netlists of o2.1 failed: no leaf"


def test_failure_of_many_lines_stays_on_the_point_line():
    failure = "netlists of o2.1 failed: netlist: follower_bias written\n\nmake: *** Terminated"
    point = sizing.Point("o2.1", {}, failures=[failure, "loop at tt printed no figure line"])
    line = sizing.record_line(point, DIGEST)
    assert "\n" not in line
    assert line.endswith("failed{netlists of o2.1 failed: netlist: follower_bias written / make: *** Terminated; "
                         "loop at tt printed no figure line}")


def test_parse_figures_takes_the_sigma_and_range_of_a_mismatch_run():
    figures = sizing.parse_figures("low_mv=-7.3366..7.7321(sigma 3.21), mid_mv=-6.1..5.9(sigma 2.96)")
    assert figures == {"low_mv": 3.21, "low_mv_low": -7.3366, "low_mv_high": 7.7321,
                       "mid_mv": 2.96, "mid_mv_low": -6.1, "mid_mv_high": 5.9}
    assert sizing.kept("offset", figures) == {"offset_lo": 3.21, "offset_mid": 2.96}


# Loop under mismatch and over the PVT grid

MISMATCH_LINE = ("gbw_min_mhz=8.2991..8.6634(sigma 0.187), gbw_spread=1.2883..1.4217(sigma 0.0738), "
                 "gain_min_at_mv=100")


def test_point_keeps_the_worst_mismatch_sample(tmp_path, monkeypatch):
    lines = every_corner()
    lines["loop"]["fs_hot mismatch"] = MISMATCH_LINE
    point, root = run_point(tmp_path, monkeypatch, lines, mismatch_samples=10)
    assert point.failures == []
    assert point.figures["fs_hot"]["spread_mc"] == 1.4217
    assert point.figures["fs_hot"]["gbw_mc"] == 8.2991
    assert point.figures["fs_hot"]["spread_sigma"] == 0.0738

    # Keep the nominal figures beside the samples' worst
    assert point.figures["fs_hot"]["gbw"] == 14.0
    assert "--samples 10" in calls(root.parent / "fake_signoff")[-1]
    assert calls(root.parent / "fake_signoff")[-1].startswith("sim signoff/sizing_follower.toml loop --corner fs_hot ")
    assert (root / "loop_mismatch.log").exists()
    assert "mismatch spread 1.422 gbw 8.299" in sizing.summary(point)


@pytest.mark.parametrize("text", [None, "gbw_min_mhz=8.2991, gbw_spread=1.2883"], ids=["missing", "single"])
def test_mismatch_run_without_a_range_fails(tmp_path, monkeypatch, text):
    lines = every_corner()
    if text is not None:
        lines["loop"]["fs_hot mismatch"] = text
    point, _ = run_point(tmp_path, monkeypatch, lines, mismatch_samples=10)
    assert point.failures == ["loop_mismatch at fs_hot: the mismatch run gives no range of 'gbw_spread_high'"]
    assert "spread_mc" not in point.figures["fs_hot"]


def test_loop_runs_at_the_cold_grid_points():
    point = sizing.Point("o2.1", {})
    assert point.loop_corners == ["fs_m40_1v62", "ff_m40_1v98"]
    assert set(sizing.COLD) <= set(sizing.grid_names())
    assert sizing.record_corners()[:8] == sizing.CORNERS + ["ss_cold_rc_low"] + sizing.COLD
    assert len(sizing.record_corners()) == len(set(sizing.record_corners())) == 6 + 30


def test_record_line_keeps_grid_points_after_the_corners():
    point = sizing.Point("o2.1", {}, figures={"fs_105_1v62": {"spread": 1.3}, "tt": {"spread": 1.2},
                                              "fs_m40_1v62": {"spread": 1.44}})
    assert sizing.record_line(point, DIGEST) == (
        f"o2.1 leaves={DIGEST} sizes{{}} tt{{spread=1.2}} fs_m40_1v62{{spread=1.44}} fs_105_1v62{{spread=1.3}}")
    assert sizing.summary(point) == "o2.1: spread 1.2 tt, grid spread 1.44 fs_m40_1v62"


def test_every_point_of_the_table_writes_into_the_leaves(tmp_path):
    points = sizing.read_table(sizing.TABLE)
    assert "leaves" in points
    for point in points.values():
        sizing.write_leaves(sizing.LEAVES, tmp_path, point.sizes)


def test_point_keeps_the_overlap_and_model_error_at_ss_cold(tmp_path, monkeypatch):
    point, _ = run_point(tmp_path, monkeypatch, every_corner())
    assert point.failures == []
    assert point.figures["ss_cold"]["overlap"] == 95.0
    assert point.figures["ss_cold"]["ring"] == 0.011
    assert point.figures["ss_cold"]["model_error"] == 3.846
    assert "overlap" not in point.figures["tt"]
