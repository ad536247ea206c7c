from pathlib import Path

import pytest

from gauvra.sizer import SizerError
from gauvra.sizer.check import differences, main, netlist_sizes, result_sizes

ROOT = Path(__file__).resolve().parents[1]
RESULT = ROOT / "sizing" / "ota_result.toml"
NETLISTS = (ROOT / "circuits" / "ota.spice", ROOT / "circuits" / "cmfb.spice")


@pytest.fixture(scope="module")
def committed():
    return result_sizes(RESULT.read_text(), RESULT.name)


def test_equal_sizes_pass(committed):
    assert differences(committed, dict(committed), "rerun") == []
    assert "XM1" in committed and "XCCP" in committed and "XRZN" in committed


def test_one_changed_width_fails(committed):
    changed = dict(committed)
    width, length, fingers = changed["XMP5"]
    changed["XMP5"] = (width + 0.01, length, fingers)
    lines = differences(committed, changed, "rerun")
    assert len(lines) == 1 and lines[0].startswith("XMP5:")


def test_changed_fingers_and_lead_resistor_fail(committed):
    changed = dict(committed)
    width, length, fingers = changed["XMT"]
    changed["XMT"] = (width, length, fingers + 2)
    width, length, fingers = changed["XRZP"]
    changed["XRZP"] = (width, length * 2, fingers)
    assert [line.split(":")[0] for line in differences(committed, changed, "rerun")] == ["XMT", "XRZP"]


def test_a_missing_device_fails(committed):
    shorter = {name: size for name, size in committed.items() if name != "XMN11"}
    assert differences(committed, shorter, "rerun") == ["XMN11: missing in rerun"]
    assert differences(shorter, committed, "rerun") == ["XMN11: in rerun only"]


def test_committed_netlists_carry_the_committed_sizes(committed):
    sized = netlist_sizes(committed, [path.read_text() for path in NETLISTS])
    assert differences(committed, sized, "netlists") == []


def test_garbled_and_truncated_results_fail():
    text = RESULT.read_text()
    with pytest.raises(SizerError):
        result_sizes("[[device]]\nname = \"XM1\"\nw = ", "cut")
    with pytest.raises(SizerError, match="no devices"):
        result_sizes(text.split("[[device]]")[0], "header only")
    with pytest.raises(SizerError, match="lacks"):
        result_sizes(text.replace('nf = ', 'fingers = ', 1), "renamed")


def test_command_fails_on_another_rerun(tmp_path, capsys):
    text = RESULT.read_text()
    other = tmp_path / "rerun.toml"
    other.write_text(text.replace('name = "XMP13"\ngroup = "xmp13"\nw = ', 'name = "XMP13"\ngroup = "xmp13"\nw = 1', 1))
    assert main(["--rerun", str(other)]) == 1
    assert "XMP13" in capsys.readouterr().err
    same = tmp_path / "same.toml"
    same.write_text(text)
    assert main(["--rerun", str(same)]) == 0
    assert main(["--rerun", str(tmp_path / "missing.toml")]) == 1


# END GAME
# The whole-finger phase from the committed point, every size moved by a relative
# 1e-4, must come back to the committed sizes whatever the machine's BLAS does.
@pytest.mark.parametrize("threads, share", [(1, 1e-4), (8, -1e-4)])
def test_the_end_game_returns_the_committed_sizes(committed, threads, share, tmp_path):
    import os
    import subprocess
    import sys

    environment = dict(os.environ, OPENBLAS_NUM_THREADS=str(threads), OMP_NUM_THREADS=str(threads),
                       MKL_NUM_THREADS=str(threads))
    out = tmp_path / "ota_result.toml"
    run = subprocess.run([sys.executable, "-m", "gauvra.sizer", "--end-game", str(RESULT), f"--perturb={share}",
                          "--out", str(out), "--work", str(tmp_path / "work")],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    assert differences(committed, result_sizes(out.read_text(), out.name), "end game") == []


def test_perturbed_moves_every_free_size_and_keeps_the_fingers():
    import tomllib

    from gauvra.sizer.sequence import whole_finger_free
    from gauvra.sizer.settle import perturbed

    point = tomllib.loads(RESULT.read_text())["point"]
    moved = perturbed(point, 1e-4, whole_finger_free())
    shares = {name: moved[name] / point[name] - 1 for name in point}
    assert shares["nt"] == 0 and shares["n3"] == 0 and shares["lf"] == 0 and shares["lr"] == 0
    assert sorted({round(share, 9) for share in shares.values() if share}) == [-1e-4, 1e-4]
    assert {name for name, share in shares.items() if share} == set(whole_finger_free())


# NETLIST WRITER
def test_resize_sets_sizes_and_keeps_the_reason(tmp_path):
    from gauvra.sizer.resize import apply, junctions

    path = tmp_path / "ota.spice"
    path.write_text("XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=10.8 L=0.53 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ sink headroom\n")
    bench = tmp_path / "bias.spice"
    bench.write_text("* loads\nxmn7_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=10.8 L=0.53 ad=3.132 as=3.132 pd=22.18 ps=22.18\n"
                     "xmnb2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=16 L=3.3\n")
    apply({"XMN7": {"W": "10.82", "L": "0.53"}}, (path,), bench)
    apply(junctions("XMN7 nf=1 ad=3.1378 as=3.1378 pd=22.22 ps=22.22\nwrote x.gds\n"), (path,), bench)
    assert path.read_text() == ("XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=10.82 L=0.53 ad=3.1378 "
                                "as=3.1378 pd=22.22 ps=22.22 $ sink headroom\n")
    assert bench.read_text() == ("* loads\nxmn7_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=10.82 L=0.53 ad=3.1378 "
                                 "as=3.1378 pd=22.22 ps=22.22\nxmnb2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=16 L=3.3\n")
    with pytest.raises(SizerError):
        apply({"XMN8": {"W": "1"}}, (path,), None)
    with pytest.raises(SizerError):
        apply({"XMN7": {"mult": "2"}}, (path,), None)

    # fingers come and go with the sizes
    apply({"XMN7": {"nf": "2"}}, (path,), None)
    assert " L=0.53 nf=2 ad=3.1378 " in path.read_text()
    apply({"XMN7": {"nf": None}}, (path,), None)
    assert " L=0.53 ad=3.1378 " in path.read_text()
    with pytest.raises(SizerError):
        junctions("wrote x.gds\n")


# FLOATING-POINT PATHS
# The sizer holds numpy and OpenBLAS to their AVX2 and FMA paths, whatever the host offers.
def python(code):
    import subprocess
    import sys

    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_a_sizer_process_runs_numpy_on_the_pinned_paths():
    run = python("import gauvra.sizer as s; import numpy; s.check_arithmetic(); "
                 "from numpy._core._multiarray_umath import __cpu_features__ as f; "
                 "import os; print(f['X86_V4'], f['AVX512_ICL'], os.environ['OPENBLAS_CORETYPE'])")
    assert run.returncode == 0, run.stderr[-2000:]
    assert run.stdout.split() == ["False", "False", "Haswell"]


def test_numpy_loaded_before_the_sizer_fails():
    run = python("import numpy; import gauvra.sizer as s; s.check_arithmetic()")
    assert run.returncode != 0 and "numpy was loaded before gauvra.sizer" in run.stderr


def test_a_cpu_without_the_pinned_paths_fails(tmp_path, monkeypatch):
    import gauvra.sizer as sizer

    monkeypatch.setattr(sizer, "ARITHMETIC_PINNED", True)
    cpuinfo = tmp_path / "cpuinfo"
    cpuinfo.write_text("processor\t: 0\nflags\t\t: fpu sse sse2 avx fma avx512f\n")
    with pytest.raises(SizerError, match="lacks avx2"):
        sizer.check_arithmetic(cpuinfo)
    cpuinfo.write_text("processor\t: 0\n")
    with pytest.raises(SizerError, match="cannot read"):
        sizer.check_arithmetic(cpuinfo)
    with pytest.raises(SizerError, match="cannot read"):
        sizer.check_arithmetic(tmp_path / "missing")
    cpuinfo.write_text("flags\t\t: fpu sse2 avx avx2 fma\n")
    sizer.check_arithmetic(cpuinfo)
