# ------------------------------------------------------------------------------
# test_model_main.py    reading the model bench's log in the main job
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from model import main

LOG = """corner tt: tt, 1.80 V, 27 C; 8 parallel simulations
lock_adaptive_us = 1.53
lock_fixed_us = 2.07
band_disagreements = 0
range_misses = 3
window_ratio = 0.496125
bandwidth_mhz = 3.1
summary word 8 adaptive: band 8, code 261, lock 1.23 us
"""


def test_figures_read_by_name():
    figures = main.figures_in(LOG)
    assert figures["lock_fixed_us"] == 2.07 and figures["range_misses"] == 3
    assert list(figures) == list(main.FIGURES)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(main.MainError):
        main.figures_in(LOG.replace("window_ratio = 0.496125\n", ""))
    with pytest.raises(main.MainError):
        main.figures_in(LOG.replace("= 2.07", "= 2.07us"))
    with pytest.raises(main.MainError):
        main.figures_in("")


def test_follow_copies_what_the_process_writes(tmp_path, capsys):
    path = tmp_path / "command.log"
    script = ("import time, pathlib\n"
              "p = pathlib.Path(%r)\n"
              "time.sleep(0.3)\n"
              "p.write_text('first\\n')\n"
              "time.sleep(0.3)\n"
              "open(p, 'a').write('second\\n')\n" % str(path))
    process = subprocess.Popen([sys.executable, "-c", script])
    text = main.follow(process, path, sys.stdout, poll=0.05)
    assert text == "first\nsecond\n"
    assert capsys.readouterr().out == "first\nsecond\n"
