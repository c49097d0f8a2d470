"""Known-answer tests of the noise bench's split by device and by group."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
from model import noise_split  # noqa: E402
from model.figures import FigureError  # noqa: E402


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "post.py"), "noise", str(folder)],
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def ranked_groups(folder):
    lines = (folder / "noise_split.txt").read_text().splitlines()
    groups = lines[1:lines.index("# device group share_pct")]
    return [line.split()[0] for line in groups]


# The noise case is written here at test time, not committed, because its split file has the form
# of ngspice's raw output.
@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "noise"
    make_cases.write_noise(folder)
    return folder


# known answer

def test_post_prints_group_shares(case):
    expected = {"nf_db": 6.0}
    expected.update({f"share_{group}_pct": share for group, share in make_cases.NOISE_GROUPS_PCT.items()})
    assert figures_of(post(case)) == pytest.approx(expected, abs=1e-4)


def test_table_ranks_groups_and_devices(case):
    figures_of(post(case))
    assert ranked_groups(case) == list(make_cases.NOISE_GROUPS_PCT)
    lines = (case / "noise_split.txt").read_text().splitlines()
    top = lines[lines.index("# device group share_pct") + 1].split()
    assert top == ["xvga.xcore.x0.msky130_fd_pr__nfet_01v8", "input_pairs", "25.000"]


def test_generators_are_not_counted_twice():
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.mn", "onoise.m.x1.mn.id", "onoise_rpin",
             "onoise_rpin_thermal"]
    values = np.array([[make_cases.CENTRE_HZ, 5.0, 3.0, 2.9, 4.0, 4.0]])
    onoise, densities = noise_split.device_densities(names, values)
    assert onoise == 5.0
    assert densities == {"m.x1.mn": 3.0, "rpin": 4.0}


# unequal contributors in both orders

@pytest.mark.parametrize("dump, bias", [(10.0, 4.0), (4.0, 10.0)])
def test_larger_contributor_ranks_first(tmp_path, dump, bias):
    shares = dict(make_cases.NOISE_SHARES_PCT)
    shares["m.xvga.xcore.x7.msky130_fd_pr__nfet_01v8"] = dump
    shares["r.xvga.xcore.x10.x0.rbody"] = bias
    make_cases.write_noise(tmp_path)
    onoise = np.loadtxt(tmp_path / "noise.dat")[:, 1]
    make_cases.write_noise_split(tmp_path, onoise, shares)

    figures = figures_of(post(tmp_path))
    assert figures["share_quad_dump_pct"] == pytest.approx(dump)
    assert figures["share_gate_bias_pct"] == pytest.approx(bias)
    groups = ranked_groups(tmp_path)
    first, second = ("quad_dump", "gate_bias") if dump > bias else ("gate_bias", "quad_dump")
    assert groups.index(first) < groups.index(second)


def test_split_ranks_devices():
    groups = {"xvga.xcore.x1": "input_pairs", "xvga.xcore.x2": "quad_load"}
    for small, large in (("x1", "x2"), ("x2", "x1")):
        densities = {f"m.xvga.xcore.{small}.mn": 1.0, f"m.xvga.xcore.{large}.mn": 2.0}
        ranked = noise_split.split(np.sqrt(5.0), densities, groups)
        assert [item.name for item in ranked] == [f"m.xvga.xcore.{large}.mn", f"m.xvga.xcore.{small}.mn"]
        assert [item.power for item in ranked] == pytest.approx([0.8, 0.2])


# missing or garbled input

def drop_variable(path, name):
    names, values = noise_split.read_raw(path)
    keep = [index for index, each in enumerate(names) if each != name]
    make_cases.write_raw(path, [names[index] for index in keep], values[:, keep])


def garble_raw(folder, how):
    path = folder / "noise_split.raw"
    text = path.read_text()
    if how == "number":
        path.write_text(text.replace("e-09", "e-0x9", 1))
    elif how == "short":
        path.write_text(text.rstrip().rsplit("\n", 1)[0] + "\n")
    elif how == "no_devices":
        names, values = noise_split.read_raw(path)
        make_cases.write_raw(path, names[:3], values[:, :3])
    elif how == "device_dropped":
        drop_variable(path, "onoise.m.xvga.xcore.x5.msky130_fd_pr__nfet_01v8")
    elif how == "unknown_device":
        cells = folder / "cells.spice"
        cells.write_text(cells.read_text().replace("X7 vdd", "X17 vdd"))
    elif how == "onoise_differs":
        dat = folder / "noise.dat"
        dat.write_text(dat.read_text().replace("4.37005440e-09", "4.47005440e-09"))
    else:
        (folder / how).unlink()


@pytest.mark.parametrize("how", ["noise_split.raw", "cells.spice", "run.sp", "number", "short", "no_devices",
                                 "device_dropped", "unknown_device", "onoise_differs"])
def test_post_fails_on_bad_split(case, how):
    garble_raw(case, how)
    result = post(case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_raw_must_be_real(case):
    path = case / "complex.raw"
    path.write_text((case / "noise_split.raw").read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(FigureError):
        noise_split.read_raw(path)
