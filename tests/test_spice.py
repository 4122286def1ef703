import json
import math
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from pumice.spice import Session, SimulationError

ROOT = Path(__file__).resolve().parents[1]

RC_STEP = ["* rc step", "V1 in 0 PWL(0 0 1p 1)", "R1 in out 1k", "C1 out 0 1p", ".end"]
RC_AC = ["* rc ac", "V1 in 0 DC 0 AC 1", "R1 in out 1k", "C1 out 0 1p", ".end"]
DIVIDER = ["* divider", "V1 in 0 DC 1", "R1 in out 1k", "R2 out 0 3k", ".end"]
SOURCE_LOOP = ["* source loop", "V1 a 0 1", "V2 a 0 2", ".end"]
BAD_DECKS = {
    "unknown model": ["* unknown model", "M1 d g 0 0 nosuchmodel W=1u L=1u", "V1 d 0 1", "V2 g 0 1"],
    "bad syntax": ["* bad syntax", "R1 a", "V1 a 0 1"],
    "unknown subcircuit": ["* unknown subcircuit", "X1 a b nosuchcell", "V1 a 0 1"],
}


def isolated(body: str) -> dict:
    """Runs body in a fresh interpreter, because libngspice keeps one simulator per process."""
    script = "\n".join([
        "import json",
        "import numpy as np",
        "from pumice.spice import Session, SimulationError",
        f"RC_STEP, RC_AC, DIVIDER, SOURCE_LOOP = {RC_STEP!r}, {RC_AC!r}, {DIVIDER!r}, {SOURCE_LOOP!r}",
        f"BAD_DECKS = {BAD_DECKS!r}",
        textwrap.dedent(body),
    ])
    # One thread each, so the numpy import in every child does not spin up a BLAS pool.
    env = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    completed = subprocess.run(
        [sys.executable, "-c", script], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    lines = completed.stdout.strip().splitlines()
    assert lines, completed.stderr[-2000:]
    return json.loads(lines[-1])


def test_rc_step_at_tau():
    result = isolated("""
        with Session() as session:
            session.load(RC_STEP)
            session.run("tran 1p 5n")
            time = session.vector("time")
            out = session.vector("v(out)")
        print(json.dumps({"at_tau": float(np.interp(1e-9, time, out)), "final": float(out[-1]),
                          "stop": float(time[-1])}))
    """)
    assert result["at_tau"] == pytest.approx(1 - 1 / math.e, rel=0.01)
    assert result["final"] == pytest.approx(1 - math.exp(-5), rel=0.01)
    assert result["stop"] == pytest.approx(5e-9)


def test_alter_source_and_rerun():
    result = isolated("""
        with Session() as session:
            session.load(DIVIDER)
            session.run("op")
            first = session.vector("v(out)")
            session.command("alter V1 dc=2")
            session.run("op")
            second = session.vector("v(out)")
        print(json.dumps({"first": first.tolist(), "second": second.tolist()}))
    """)
    assert result["first"] == pytest.approx([0.75])
    assert result["second"] == pytest.approx([1.5])


def test_ac_vector_is_complex():
    result = isolated("""
        with Session() as session:
            session.load(RC_AC)
            session.run("ac lin 1 159.1549431e6 159.1549431e6")
            out = session.vector("v(out)")
        print(json.dumps({"magnitude": float(abs(out[0])), "phase": float(np.angle(out[0], deg=True)),
                          "complex": bool(np.iscomplexobj(out))}))
    """)
    assert result["complex"]
    assert result["magnitude"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert result["phase"] == pytest.approx(-45.0, abs=0.1)


@pytest.mark.parametrize("kind", sorted(BAD_DECKS))
def test_bad_deck_raises_and_session_recovers(kind):
    result = isolated(f"""
        with Session() as session:
            try:
                session.load(BAD_DECKS[{kind!r}])
                error = None
            except SimulationError as caught:
                error = str(caught)
            session.load(RC_STEP)
            session.run("tran 1p 2n")
            points = len(session.vector("time"))
        print(json.dumps({{"error": error, "points": points}}))
    """)
    assert result["error"] is not None and "loading netlist" in result["error"]
    assert result["points"] > 100


def test_missing_vector_raises():
    result = isolated("""
        with Session() as session:
            session.load(RC_STEP)
            session.run("tran 1p 2n")
            try:
                session.vector("v(nowhere)")
                error = None
            except SimulationError as caught:
                error = str(caught)
        print(json.dumps({"error": error}))
    """)
    assert result["error"] is not None and "v(nowhere)" in result["error"]


def test_failing_commands_raise():
    result = isolated("""
        errors = {}
        with Session() as session:
            for name, step in [("no circuit", lambda: session.run("tran 1p 1n")),
                               ("unknown command", lambda: session.command("nosuchcommand")),
                               ("unknown device", lambda: session.command("alter V9 dc=2")),
                               ("source loop", lambda: (session.load(SOURCE_LOOP), session.run("tran 1p 1n")))]:
                try:
                    step()
                    errors[name] = None
                except SimulationError as caught:
                    errors[name] = str(caught)
        print(json.dumps(errors))
    """)
    for name, error in result.items():
        assert error is not None, name
    assert "aborted" in result["source loop"]


def test_exit_callback_raises_and_python_survives():
    result = isolated("""
        outcome = {}
        session = Session()
        session.load(RC_STEP)
        for name, step in [("quit", lambda: session.command("quit")),
                           ("after quit", lambda: session.command("echo still here")),
                           ("new session", Session)]:
            try:
                step()
                outcome[name] = None
            except SimulationError as caught:
                outcome[name] = str(caught)
        print(json.dumps(outcome))
    """)
    assert "ngspice exited" in result["quit"]
    assert "ngspice has exited" in result["after quit"]
    assert "cannot be started again" in result["new session"]


def test_one_session_at_a_time():
    result = isolated("""
        first = Session()
        try:
            Session()
            second_error = None
        except SimulationError as caught:
            second_error = str(caught)
        first.close()
        try:
            first.command("echo closed")
            closed_error = None
        except SimulationError as caught:
            closed_error = str(caught)
        with Session() as third:
            third.load(RC_STEP)
            third.run("tran 1p 2n")
            points = len(third.vector("time"))
        print(json.dumps({"second": second_error, "closed": closed_error, "points": points}))
    """)
    assert "already open" in result["second"]
    assert "closed" in result["closed"]
    assert result["points"] > 100


def test_missing_library_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "libngspice.so.0"))
    with pytest.raises(SimulationError, match="does not exist"):
        Session()

    not_a_library = tmp_path / "libfake.so"
    not_a_library.write_text("not a shared library\n")
    monkeypatch.setenv("NGSPICE_LIBRARY", str(not_a_library))
    with pytest.raises(SimulationError, match="cannot be loaded"):
        Session()
