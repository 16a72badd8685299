# --------------------------------------------------------------------------
# test_names.py   table names, edges and printed digits
# --------------------------------------------------------------------------

import re
from pathlib import Path

import pytest
from liberty.types import EscapedString

from guardsig.core.errors import GuardsigError
from guardsig.core.names import (SIGMA_TABLES, TABLES, output_edge, output_tables, plain, printed,
                                 window_measures)


@pytest.mark.parametrize("edge, sense, tables", [
    ("rise", "positive_unate", ("cell_rise", "rise_transition")),
    ("fall", "positive_unate", ("cell_fall", "fall_transition")),
    ("rise", "negative_unate", ("cell_fall", "fall_transition")),
    ("fall", "negative_unate", ("cell_rise", "rise_transition")),
])
def test_output_tables_follow_the_sense(edge, sense, tables):
    assert output_tables(edge, sense) == tables
    assert output_edge(edge, sense) == tables[1].split("_")[0]


@pytest.mark.parametrize("sense", ["non_unate", "", "positive"])
def test_unsupported_sense_fails(sense):
    with pytest.raises(GuardsigError, match=f"timing_sense {sense} is not supported"):
        output_tables("rise", sense)


def test_every_table_has_one_sigma_table():
    assert set(SIGMA_TABLES) == set(TABLES)
    assert SIGMA_TABLES["rise_transition"] == "ocv_sigma_rise_transition"


def test_printed_digits():
    assert printed(0.1234567891) == "0.1234568"
    assert printed(1234567.5) == "1234568"
    assert float(printed(2.5e-7)) == 2.5e-7


def test_plain_reads_quoted_and_bare_values():
    assert plain(EscapedString("A&!SLEEP")) == "A&!SLEEP"
    assert plain(1.5) == "1.5"


def test_window_measures_are_those_of_the_window_template():
    template = Path(__file__).resolve().parents[1] / "guardsig" / "spice" / "templates" / "window.sp"
    measured = re.findall(r"^meas tran \{\{ window.name \}\}(_\w+) ", template.read_text(), re.M)
    delay, transition = window_measures("p0_r")
    assert (delay, transition) == ("p0_r_d", "p0_r_t")
    assert measured == [delay.removeprefix("p0_r"), transition.removeprefix("p0_r")]
