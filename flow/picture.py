# doc/sequencer_routed.png from the flow's 6_final.gds, in the kit's colours
# Run as: $PYTHON_EXE flow/picture.py GDS [PNG]
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from picture import picture  # noqa: E402

# Label and boundary layers only clutter a block of this size
HIDDEN = {(189, 0), (235, 0), (63, 0)}

if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: picture.py GDS [PNG]")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"missing {sys.argv[1]}")
    picture(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "doc/sequencer_routed.png", HIDDEN, 900)
