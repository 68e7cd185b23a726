import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("rise", ROOT / "studies" / "final_stage" / "rise.py")
rise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rise)

NAMES = ["rise", "delay"]
OUTPUT = """Note: No compatibility mode selected!
rise                =  1.46624e-10 targ=  1.37213e-09 trig=  1.22551e-09
delay               =  2.03824e-10 targ=  3.78824e-10 trig=  1.75000e-10
RESULT rise 1.46624E-10
RESULT delay 2.03824E-10
"""


def test_complete_output():
    assert rise.parse_results(OUTPUT, NAMES) == {"rise": 1.46624e-10, "delay": 2.03824e-10}


@pytest.mark.parametrize("output", [
    OUTPUT.replace("RESULT delay 2.03824E-10\n", ""),
    OUTPUT + "RESULT rise 1.5e-10\n",
    OUTPUT.replace("1.46624E-10", "$&rise"),
    OUTPUT.replace("1.46624E-10", "nan"),
    OUTPUT.replace("RESULT rise 1.46624E-10", "RESULT rise"),
    OUTPUT + "RESULT cwl 1.07126E-13\n",
    "",
], ids=["missing", "duplicated", "unresolved", "nan", "empty_value", "unexpected", "no_output"])
def test_incomplete_or_garbled_output_fails(output):
    with pytest.raises(ValueError):
        rise.parse_results(output, NAMES)
