"""Writes the model's garbled parameter files: python3 tests/cases/model_make_params_cases.py"""

import json
import sys
from dataclasses import asdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from model.params import Params  # noqa: E402


def main():
    good = asdict(Params.typical())

    # the single tuning cubic of the (3 + k) law in place of one a KVCO code
    one_cubic = dict(good, osc_d=[[-6.94e-12, 1e-12, 10e-12] for _ in good["osc_temps"]])
    (HERE / "model_params_one_cubic.json").write_text(json.dumps(one_cubic, indent=1) + "\n")

    # seven code rows at the hot end
    short = dict(good, osc_d=[list(table) for table in good["osc_d"]])
    short["osc_d"][2] = short["osc_d"][2][:7]
    (HERE / "model_params_seven_codes.json").write_text(json.dumps(short, indent=1) + "\n")

    # a measured code that does not exist
    codes = dict(good, osc_kvco_fitted=[[0, 7], [0, 3, 7], [0, 9]])
    (HERE / "model_params_bad_code.json").write_text(json.dumps(codes, indent=1) + "\n")


if __name__ == "__main__":
    main()
