#!/usr/bin/env python3

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.plant import Plant, PlantError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
MADE_BY = "benches/logic/plant_cases.py"


def ring_case(record):
    """Both ends of every band, and the one band run at every vctrl point."""
    vctrl = [float(value) for value in record["vctrl"]]
    rows = dict(zip(record["bands"], record["f_hz"]))
    if sorted(rows) != list(range(16)):
        raise PlantError("ring record must hold bands 0 to 15")
    full = [band for band, row in rows.items() if all(value is not None for value in row)]
    if len(full) != 1:
        raise PlantError(f"ring record must hold one band at every vctrl point, found {full}")
    if any(rows[band][0] is None or rows[band][-1] is None for band in rows):
        raise PlantError("every band needs both ends")
    return {
        "lock_band": full[0],
        "vctrl_v": vctrl,
        "lock_hz": [float(value) for value in rows[full[0]]],
        "band_low_hz": [float(rows[band][0]) for band in range(16)],
        "band_high_hz": [float(rows[band][-1]) for band in range(16)],
    }


def make(corner, blocks_path, ring_path, blocks_run, ring_run):
    blocks = json.loads(Path(blocks_path).read_text())
    record = json.loads(Path(ring_path).read_text())
    for data, path in ((blocks, blocks_path), (record, ring_path)):
        if data.get("corner") != corner:
            raise PlantError(f"{path} is not corner {corner}")
    case = {
        "corner": corner,
        "source": {
            "blocks": f"{blocks_run}, corner {corner}, {blocks.get('source', 'schematic')}",
            "ring": f"{ring_run}, corner {corner}, {record.get('source', 'schematic')}",
        },
        "made_by": MADE_BY,
        "blocks": blocks,
        "ring": ring_case(record),
    }
    Plant.from_case(case)
    return case


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", type=Path, required=True, help="folder of blocks_CORNER.json")
    parser.add_argument("--ring", type=Path, required=True, help="folder of ring_CORNER.json")
    parser.add_argument("--blocks-run", required=True, help="the run that made the block figures")
    parser.add_argument("--ring-run", required=True, help="the run that made the ring records")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    arguments = parser.parse_args(argv)
    try:
        for corner in CORNERS:
            case = make(corner, arguments.blocks / f"blocks_{corner}.json",
                        arguments.ring / f"ring_{corner}.json", arguments.blocks_run, arguments.ring_run)
            path = arguments.out / f"logic_plant_{corner}.json"
            path.write_text(json.dumps(case, indent=1) + "\n")
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (OSError, ValueError, KeyError, TypeError, PlantError) as error:
        print(f"plant_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
