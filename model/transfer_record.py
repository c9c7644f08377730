# ----------------------------------------------------------------------------
# transfer_record.py
# Interpolator transfer record from a model bench run
# ----------------------------------------------------------------------------

import argparse
import json
from pathlib import Path

KEYS = ("codes_per_period", "offset_periods", "zero_code", "calibrated_codes")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", type=Path, help="params.json of a model bench run")
    parser.add_argument("source", help="the run that wrote it, as the record names it")
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("tdc_transfer_tt.json"))
    args = parser.parse_args()

    params = json.loads(args.params.read_text())
    record = {"generator": "model/transfer_record.py, from the params.json of a model bench run",
              "source": args.source, "corner": params["corner"],
              "channels": [{key: channel[key] for key in KEYS} for channel in params["channels"]]}
    args.out.write_text(json.dumps(record, indent=2) + "\n")


if __name__ == "__main__":
    main()
