# --------------------------------------------------------------------------
# test_names.py   table names, edges and printed digits
# --------------------------------------------------------------------------

import pytest
from liberty.types import EscapedString

from guardsig.core.errors import GuardsigError
from guardsig.core.names import SIGMA_TABLES, TABLES, output_edge, output_tables, plain, printed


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
