import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = "layout/mixer_core.py"
MODEL = "openvaf"

# make targets that run a bench, and what each must build before its first signoff command
TARGETS = {
    "receive": (LAYOUT,), "gain": (LAYOUT,), "s11": (LAYOUT,), "quiescent": (LAYOUT,), "wakeup": (LAYOUT,),
    "powerdown": (LAYOUT,), "stability": (LAYOUT,), "nf": (LAYOUT,), "loops": (LAYOUT,), "headroom": (LAYOUT,),
    "overload": (LAYOUT,), "core": (LAYOUT,), "iq": (LAYOUT,), "iq_samples": (LAYOUT,), "iq_record": (LAYOUT,), "crossings": (LAYOUT,), "datasheet": (LAYOUT,), "model_record": (LAYOUT, MODEL),
    "signoff": (LAYOUT, MODEL), "rules": (LAYOUT,), "netcaps": (LAYOUT,), "test": (MODEL,),
}


def dry_run(target):
    """The commands that make would run for target in a tree where nothing is built yet."""
    done = subprocess.run(["make", "-n", "-B", "-C", str(ROOT), target], capture_output=True, text=True,
                          env={**os.environ, "MAKEFLAGS": ""})
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def first_line(lines, pattern):
    for number, line in enumerate(lines):
        if re.search(pattern, line):
            return number
    return None


@pytest.mark.parametrize("target", sorted(TARGETS))
def test_bench_targets_build_what_they_read_first(target):
    lines = dry_run(target)
    user = first_line(lines, r"\bsignoff (sim|run|extract)\b|-m pytest|layout/rules\.py")
    assert user is not None, f"make {target} runs no bench"
    for needed in TARGETS[target]:
        built = first_line(lines, re.escape(needed))
        assert built is not None, f"make {target} never runs {needed}"
        assert built < user, f"make {target} runs {lines[user]!r} before {needed}"


def test_the_check_sees_a_target_that_forgets_the_layout(tmp_path):
    # a Makefile with the slip that a fresh clone met: the bench target depends on setup alone
    (tmp_path / "Makefile").write_text("setup:\n\t@true\nlayout:\n\tpython3 layout/mixer_core.py x.gds\n"
                                       "gain: setup\n\tsignoff sim c.toml gain --corner tt\n")
    done = subprocess.run(["make", "-n", "-B", "-C", str(tmp_path), "gain"], capture_output=True, text=True)
    lines = done.stdout.splitlines()
    assert first_line(lines, r"signoff sim") is not None
    assert first_line(lines, re.escape(LAYOUT)) is None


def test_bias_iq_blocks_runs_its_two_decks_at_the_three_corners():
    text = "\n".join(dry_run("bias_iq_blocks"))
    assert re.search(r"for corner in tt ss_cold ff_hot;", text)
    decks = re.search(r"for deck in ([^;]*);", text).group(1).split()
    assert sorted(decks) == ["benches/blocks/bias_iq_op.sp", "benches/blocks/bias_iq_pd.sp"]
    assert "ngspice -b" in text and "timestep too small" in text
