"""Writes the model's plain-number parameter file from a JSON parameter set: params_text.py JSON OUT."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: params_text.py PARAMS.json OUT.txt")
    try:
        text = model.params_text(model.load_params(sys.argv[1]))
    except model.ModelError as error:
        sys.exit(f"params_text: {error}")
    Path(sys.argv[2]).write_text(text)


if __name__ == "__main__":
    main()
