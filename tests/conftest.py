import os
from pathlib import Path

SOURCE = str(Path(__file__).resolve().parents[1] / "src")

# subprocesses of the tests import the library from this tree, never from an installed copy
os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [SOURCE, os.environ.get("PYTHONPATH")]))
