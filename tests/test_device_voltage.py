"""Peak transistor voltages of a bench run (rusca.bench.device_voltage)."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rusca.bench import device_voltage

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "device_voltage"
NAMES = ["time", "v(vdd)", "v(ctl)", "v(bias)", "v(xdut.mid)"]
VDD = 1.2


def write_raw(path, rows, names=NAMES, ascii=False):
    """A raw file laid out as ngspice's write command lays it out."""
    header = ["Title: * device_voltage test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if ascii:
        lines = header + ["Values:"]
        for number, row in enumerate(rows):
            lines += [f" {number}\t{row[0]:.15e}", *(f"\t{value:.15e}" for value in row[1:]), ""]
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + np.array(rows, "<f8").tobytes())


def points(*levels):
    """Rows of NAMES, one a nanosecond, from (vdd, ctl, bias, mid) levels."""
    return [[number * 1e-9, *level] for number, level in enumerate(levels)]


def make_run(folder, cells="pair.spice", deck="run.sp"):
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def judge(monkeypatch, capsys, folder, vdd=VDD):
    """Runs the post script on `folder`; returns exit code, figures, plain lines and stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code = device_voltage.main([])
    out, err = capsys.readouterr()
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", out)}
    plain = [line for line in out.splitlines() if "=" not in line]
    return code, figures, plain, err


def test_stand_in_run_of_ngspice(tmp_path):
    # mid = 1.2 V * 3k / 4k = 0.9 V, and ctl dips to -0.5 V, so XN1 sees 1.4 V from gate to drain
    folder = make_run(tmp_path / "run", deck="stand_in.sp")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    own = float(re.search(r"vecmax\(gate_drain\) = (\S+)", done.stdout)[1])

    binary, ascii = device_voltage.read_raw(folder / "binary.raw"), device_voltage.read_raw(folder / "ascii.raw")
    assert len(binary) == len(ascii) == 1
    assert binary[0].names == ascii[0].names
    assert {"v(ctl)", "v(xdut.mid)"} <= set(binary[0].names)
    assert np.allclose(binary[0].values, ascii[0].values, rtol=1e-12, atol=1e-15)
    (folder / "ascii.raw").unlink()

    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    done = subprocess.run([sys.executable, "-m", "rusca.bench.device_voltage"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(figures["vmax_v"]) == pytest.approx(1.4, abs=1e-6)
    assert float(figures["vmax_v"]) == pytest.approx(own, abs=1e-5)
    assert float(figures["vmax_ratio"]) == pytest.approx(1.4 / 1.2, abs=1e-6)
    assert "|Vgd| of xdut.XN1 (sg13_lv_nmos)" in done.stdout and "in binary.raw" in done.stdout


def test_exit_code_of_the_module_without_a_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "rusca.bench.device_voltage"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("step, above", [(-1e-3, False), (1e-3, True)])
def test_just_below_and_above_a_limit(monkeypatch, capsys, tmp_path, step, above):
    folder = make_run(tmp_path)
    write_raw(folder / "run.raw", points((VDD, 0, VDD, 0), (VDD, 1.1 * VDD + step, VDD, 0), (VDD, 0, VDD, 0)))
    code, figures, plain, _ = judge(monkeypatch, capsys, folder)
    assert code == 0
    assert (figures["vmax_ratio"] > 1.1) == above
    assert figures["vmax_v"] == pytest.approx(1.32 + step, abs=1e-6)
    assert plain == [f"worst: |Vgs| of xdut.XN1 (sg13_lv_nmos) is {1.32 + step:.6f} V, gate at ctl and source at ground, "
                     "in run.raw at 1.0000 ns"]


@pytest.mark.parametrize("cells", ["pair.spice", "pair_reversed.spice"])
@pytest.mark.parametrize("ctl, worst, volts", [(1.0, "XP1", 1.2), (1.3, "XN1", 1.3)])
def test_worst_device_in_either_order(monkeypatch, capsys, tmp_path, cells, ctl, worst, volts):
    # XP1 has 1.2 V from gate to source whatever ctl is, and XN1 has ctl from gate to source
    folder = make_run(tmp_path, cells)
    write_raw(folder / "run.raw", points((VDD, 0, 0, 0.6), (VDD, ctl, 0, 0.6)))
    code, figures, plain, _ = judge(monkeypatch, capsys, folder)
    assert code == 0
    assert figures["vmax_v"] == pytest.approx(volts, abs=1e-9)
    assert f"|Vgs| of xdut.{worst} " in plain[0]


@pytest.mark.parametrize("first_peak, second_peak, place, time", [(1.25, 1.3, "second.raw", "2.0000 ns"),
                                                                   (1.3, 1.25, "first.raw", "1.0000 ns")])
def test_worst_over_two_raw_files(monkeypatch, capsys, tmp_path, first_peak, second_peak, place, time):
    folder = make_run(tmp_path)
    write_raw(folder / "first.raw", points((0, 0, 0, 0), (0, first_peak, 0, 0), (0, 0.2, 0, 0)))
    write_raw(folder / "second.raw", points((0, 0, 0, 0), (0, 0.2, 0, 0), (0, second_peak, 0, 0)))
    code, figures, plain, _ = judge(monkeypatch, capsys, folder)
    assert code == 0
    assert figures["vmax_v"] == pytest.approx(1.3, abs=1e-9)
    assert figures["vmax_ratio"] == pytest.approx(1.3 / VDD, abs=1e-6)
    assert plain[0].endswith(f"in {place} at {time}")


@pytest.mark.parametrize("cells, device", [("pair.spice", "XN1"), ("pair_extracted.spice", "X0")])
@pytest.mark.parametrize("wrapped", [True, False])
def test_port_through_the_dut_line_and_inner_node(monkeypatch, capsys, tmp_path, cells, device, wrapped):
    # Port a is net ctl (0.5 V) and mid is xdut.mid (-0.4 V), so the gate-drain is 0.9 V. The decoys xdut.a
    # and a top-level mid would give 5.4 V or 8.5 V.
    folder = make_run(tmp_path, cells)
    names = ["time", "vdd", "ctl", "bias", "xdut.mid", "xdut.a", "mid"]
    if wrapped:
        names = names[:1] + [f"v({name})" for name in names[1:]]
    write_raw(folder / "run.raw", [[0, 0, 0, 0, 0, 0, 0], [1e-9, 0, 0.5, 0, -0.4, 5.0, 9.0]], names)
    code, figures, plain, _ = judge(monkeypatch, capsys, folder)
    assert code == 0
    assert figures["vmax_v"] == pytest.approx(0.9, abs=1e-9)
    assert plain[0].startswith(f"worst: |Vgd| of xdut.{device} (sg13_lv_nmos) is 0.900000 V, gate at ctl and drain at xdut.mid")


def test_nodes_of_a_subcircuit_inside_the_dut(monkeypatch, capsys, tmp_path):
    folder = make_run(tmp_path, "nested.spice")
    names = ["time", "v(ctl)", "v(xdut.mid)", "v(xdut.xleft.inner)"]
    write_raw(folder / "run.raw", [[0, 0, 0, 0], [1e-9, 0.2, 0.3, -0.8]], names)
    code, figures, plain, _ = judge(monkeypatch, capsys, folder)
    assert code == 0
    assert figures["vmax_v"] == pytest.approx(1.1, abs=1e-9)
    assert "|Vds| of xdut.xleft.XN1 " in plain[0] and "source at xdut.xleft.inner" in plain[0]


def test_ascii_raw_file(monkeypatch, capsys, tmp_path):
    folder = make_run(tmp_path)
    write_raw(folder / "run.raw", points((VDD, 0, VDD, 0), (VDD, 1.25, VDD, 0)), ascii=True)
    code, figures, _, _ = judge(monkeypatch, capsys, folder)
    assert code == 0
    assert figures["vmax_v"] == pytest.approx(1.25, abs=1e-12)


def good_raw(folder):
    write_raw(folder / "run.raw", points((VDD, 0, VDD, 0), (VDD, 1.0, VDD, 0.5)))


def break_raw(folder, ctl=1.0, cut=0, ascii=False):
    """A raw file with ctl at its second point, cut short by `cut` bytes if asked."""
    write_raw(folder / "run.raw", points((VDD, 0, VDD, 0), (VDD, ctl, VDD, 0.5)), ascii=ascii)
    if cut:
        data = (folder / "run.raw").read_bytes()
        (folder / "run.raw").write_bytes(data[:-cut])


def set_old(folder):
    good_raw(folder)
    stamp = (folder / "run.sp").stat().st_mtime - 60
    os.utime(folder / "run.raw", (stamp, stamp))


FAULTS = {
    "no_run_sp": (lambda folder: (good_raw(folder), (folder / "run.sp").unlink()), "has no run.sp"),
    "no_xdut_line": (lambda folder: (good_raw(folder), shutil.copy(CASES / "run_no_xdut.sp", folder / "run.sp")),
                     "has no xdut line"),
    "cell_not_found": (lambda folder: (good_raw(folder), shutil.copy(CASES / "run_other_cell.sp", folder / "run.sp")),
                       "subcircuit cdac is not in the cells"),
    "no_cells_spice": (lambda folder: (good_raw(folder), (folder / "cells.spice").unlink()), "can't read"),
    "no_mos": (lambda folder: (good_raw(folder), shutil.copy(CASES / "no_mos.spice", folder / "cells.spice")),
               "holds no sg13_lv_nmos or sg13_lv_pmos device"),
    "no_raw": (lambda folder: None, "has no raw file"),
    "garbled_raw": (lambda folder: shutil.copy(CASES / "garbled.raw", folder / "run.raw"), "not an ngspice raw file"),
    "truncated_binary": (lambda folder: break_raw(folder, cut=5), "is truncated"),
    "truncated_ascii": (lambda folder: break_raw(folder, cut=30, ascii=True), "is truncated"),
    "missing_node": (lambda folder: write_raw(folder / "run.raw", [[0, 0, 0, 0], [1e-9, 0, 1, 0]], NAMES[:4]),
                     "no vector of node xdut.mid (drain of xdut.XN1)"),
    "nan": (lambda folder: break_raw(folder, ctl=float("nan")), "holds nan in v(ctl) at point 1"),
    "inf": (lambda folder: break_raw(folder, ctl=float("inf")), "holds inf in v(ctl) at point 1"),
    "nan_ascii": (lambda folder: break_raw(folder, ctl=float("nan"), ascii=True), "holds nan in v(ctl)"),
    "stale_raw": (set_old, "older than run.sp"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_a_run_that_cannot_be_judged_fails(monkeypatch, capsys, tmp_path, fault):
    breaker, message = FAULTS[fault]
    folder = make_run(tmp_path)
    breaker(folder)
    code, figures, _, err = judge(monkeypatch, capsys, folder)
    assert code == 1 and figures == {}
    assert message in err and err.startswith("device_voltage at tt: ")


@pytest.mark.parametrize("vdd", [None, "", "1.2V", "0", "-1.08", "nan", "inf"])
def test_bad_supply_fails(monkeypatch, capsys, tmp_path, vdd):
    folder = make_run(tmp_path)
    good_raw(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert device_voltage.main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_VDD" in err


def test_missing_folder_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert device_voltage.main([]) == 1
    assert "is not a folder" in capsys.readouterr().err
