# Deliberate test bug: keeps only the outer axis points of every falling-input window table
# of the committed Liberty, so that STA interpolates the hold at 174 ps between 18.6 ps and
# 2507.4 ps. signoff runs it on a copy of the project, and the window bench must catch it.
"""Cut the window tables of lib/*.lib down to their outer points."""

from table_points import cut

if __name__ == "__main__":
    cut("window_4x4", lambda axis: [0, len(axis) - 1])
