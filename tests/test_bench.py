# ---------------------------------------------------------------------------
# tests/test_bench.py
# signoff bench commands on good and garbled input
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ogwire.bench import worst

ROOT  = Path(__file__).resolve().parents[1]
KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
ITF   = "libs.tech/parasitics/itf/sg13g2_typ.itf"
PDF   = "libs.doc/doc/SG13G2_os_process_spec.pdf"
RULES = "libs.doc/doc/SG13G2_os_layout_rules.pdf"


# --- Worst of a set ---------------------------------------------------------

@pytest.mark.parametrize("values", [[0.1, 0.3, 0.2], [0.3, 0.2, 0.1], [0.1, 0.2, 0.3]])
def test_worst_in_any_order(values):
    assert worst(values) == 0.3


def test_worst_of_a_generator():
    assert worst(v for v in (2.0, 5.0)) == 5.0


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [math.inf], [0.1, None]])
def test_worst_refuses_a_bad_set(values):
    with pytest.raises(SystemExit):
        worst(values)


# --- Bench on a garbled kit -------------------------------------------------

def _kit(tmp_path, itf_text=None, pdf=True):
    root = tmp_path / "pdk"
    itf = root / "ihp-sg13g2" / ITF
    itf.parent.mkdir(parents=True)
    if itf_text is not None:
        itf.write_text(itf_text)
    documents = root / "ihp-sg13g2" / RULES
    documents.parent.mkdir(parents=True)
    documents.symlink_to(KIT / RULES)
    if pdf:
        (root / "ihp-sg13g2" / PDF).symlink_to(KIT / PDF)
    return root


def _bench(name, root):
    environment = dict(os.environ, PDK_ROOT=str(root), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", f"ogwire.bench.{name}"], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=600)


def test_stack_bench_fails_on_a_truncated_itf(tmp_path):
    text = (KIT / ITF).read_text()
    cut = text.index("CONDUCTOR Metal3")
    root = _kit(tmp_path, text[:cut + len("CONDUCTOR Metal3         {THICKNESS=0.4")])
    result = _bench("stack", root)
    assert result.returncode != 0
    assert "sg13g2_typ.itf" in result.stderr
    assert "plate_" not in result.stdout


def test_stack_bench_fails_without_the_process_specification(tmp_path):
    root = _kit(tmp_path, (KIT / ITF).read_text(), pdf=False)
    result = _bench("stack", root)
    assert result.returncode != 0
    assert "SG13G2_os_process_spec.pdf" in result.stderr
    assert "plate_" not in result.stdout


def test_bench_entry_names_the_failure(capsys):
    from ogwire.bench import run

    def broken():
        raise ValueError("h = 0 is not a length")

    with pytest.raises(SystemExit, match="bench: ValueError: h = 0 is not a length"):
        run(broken)
    assert capsys.readouterr().out == ""
