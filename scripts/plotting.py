# ------------------------------------------------------------------
# plotting.py   saving and error exit of the datasheet plots
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.command import MeasureError  # noqa: E402


def save(figure, png):
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


def run(main, script):
    try:
        main()
    except MeasureError as error:
        print(f"{Path(script).name}: {error}", file=sys.stderr)
        sys.exit(1)
