# Tests of the loop snapshot writer

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "loop_snapshot.py"
CORNERS = ("ss_cold", "ff_hot", "tt")


def raw(path, vout, extra=True):
    """An ngspice ASCII raw file of two points, whose last point holds vout."""
    names = ["time", "v(vout)", "v(xdut.vfb)"] + (["v(xdut.ictl)"] if extra else []) + ["v(xdut.xa.b#body)"]
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 2", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, (time, scale) in enumerate(((0.0, 0.5), (1e-6, 1.0))):
        values = [time, vout * scale, 0.15 * vout * scale] + ([0.9 * scale] if extra else []) + [3.0]
        lines.append(f" {point}\t{values[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(args):
    return subprocess.run([sys.executable, str(SCRIPT)] + args, capture_output=True, text=True)


def test_corners_picked_by_supply(tmp_path):
    print("loop snapshot: three corners with unequal outputs")
    levels = {"ss_cold": 7.9, "ff_hot": 8.1, "tt": 8.0}
    args = ["--out", str(tmp_path / "snap.inc")]
    for corner, level in levels.items():
        args += [f"--{corner}", str(raw(tmp_path / f"{corner}.raw", level))]
    done = run(args)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    text = (tmp_path / "snap.inc").read_text()
    assert ".ic v(vout)={vdd < 3.15 ? 7.9 : (vdd > 3.45 ? 8.1 : 8)}" in text
    assert ".ic v(xdut.ictl)={vdd < 3.15 ? 0.9 : (vdd > 3.45 ? 0.9 : 0.9)}" in text
    assert "body" not in text


def test_drift_points_picked_by_calibration_temperature(tmp_path):
    print("loop snapshot: six drift points, warmed above cooled")
    args = ["--out", str(tmp_path / "drift.inc")]
    for offset, case in ((0.05, "warmed"), (-0.05, "cooled")):
        for corner, level in zip(CORNERS, (7.9, 8.1, 8.0)):
            args += [f"--{case}-{corner}", str(raw(tmp_path / f"{case}_{corner}.raw", level + offset))]
    done = run(args)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    text = (tmp_path / "drift.inc").read_text()
    assert (".ic v(vout)={cal_temp < 30 ? (vdd < 3.15 ? 7.95 : (vdd > 3.45 ? 8.15 : 8.05))"
            " : (vdd < 3.15 ? 7.85 : (vdd > 3.45 ? 8.05 : 7.95))}") in text


def test_missing_run_or_node_fails(tmp_path):
    print("loop snapshot: a drift point left out, and a run without a node")
    args = ["--out", str(tmp_path / "drift.inc")]
    for case in ("warmed", "cooled"):
        for corner in CORNERS:
            if (case, corner) != ("cooled", "tt"):
                args += [f"--{case}-{corner}", str(raw(tmp_path / f"{case}_{corner}.raw", 8.0))]
    assert run(args).returncode != 0
    assert not (tmp_path / "drift.inc").exists()

    args = ["--out", str(tmp_path / "snap.inc")]
    for corner in CORNERS:
        args += [f"--{corner}", str(raw(tmp_path / f"{corner}.raw", 8.0, extra=corner != "ff_hot"))]
    done = run(args)
    assert done.returncode != 0
    assert "ff_hot" in done.stdout + done.stderr
