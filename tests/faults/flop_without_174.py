# Deliberate test bug: drops the 174 ps point from both axes of every flip-flop setup and
# hold table of the committed Liberty, so that STA interpolates there between 18.6 ps and
# 516.4 ps. signoff runs it on a copy of the project, and the flip-flop bench must catch it.
"""Cut the 174 ps point out of the flip-flop constraint tables of lib/*.lib."""

from table_points import cut

if __name__ == "__main__":
    cut("constraint_5x5", lambda axis: [index for index, value in enumerate(axis)
                                        if abs(float(value) - 0.174) > 1e-9])
