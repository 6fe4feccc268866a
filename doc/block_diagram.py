# ------------------------------------------------------------------------------------------------------------
# block_diagram.py  Block diagram of the macro for the README
# ------------------------------------------------------------------------------------------------------------
"""Draws doc/block_diagram.png (committed): python doc/block_diagram.py doc/block_diagram.png"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

LEAF = "#dce8f7"
LEVEL = "#f4f4f4"
DIGITAL = "#f7ecd9"


def box(ax, x, y, w, h, title, lines=(), colour=LEAF, style="-", size=10):
    ax.add_patch(Rectangle((x, y), w, h, facecolor=colour, edgecolor="#303030", linestyle=style, linewidth=1.2))
    ax.text(x + w / 2, y + h - 0.32, title, ha="center", va="top", fontsize=size, fontweight="bold")
    for i, line in enumerate(lines):
        ax.text(x + w / 2, y + h - 0.8 - 0.36 * i, line, ha="center", va="top", fontsize=7.5)


def arrow(ax, a, b, label="", above=True, dx=0.0):
    ax.add_patch(FancyArrowPatch(a, b, arrowstyle="-|>", mutation_scale=10, linewidth=1.0, color="#303030"))
    if label:
        x = (a[0] + b[0]) / 2 + dx
        y = (a[1] + b[1]) / 2 + (0.12 if above else -0.12)
        ax.text(x, y, label, ha="center", va="bottom" if above else "top", fontsize=7.5)


def main(path: str) -> None:
    fig, ax = plt.subplots(figsize=(9.0, 6.2))
    ax.set_xlim(0, 18)
    ax.set_ylim(0, 12.4)
    ax.axis("off")

    # macro outline and the channel's frame
    ax.add_patch(Rectangle((1.6, 2.6), 14.8, 9.4, fill=False, linestyle="--", linewidth=1.0, edgecolor="#606060"))
    ax.text(16.3, 11.8, "quarail (hard macro)", ha="right", va="top", fontsize=9, style="italic")
    ax.add_patch(Rectangle((2.0, 3.0), 14.0, 5.7, facecolor="none", edgecolor="#909090", linewidth=0.8))
    ax.add_patch(Rectangle((2.15, 2.85), 14.0, 5.7, facecolor="none", edgecolor="#b0b0b0", linewidth=0.8))
    ax.text(11.1, 3.15, "channel c = 0, 1 (channel 1 mirrored)", fontsize=8, style="italic")

    # shared bias
    box(ax, 2.4, 9.4, 4.6, 2.0, "qr_bias", ["references from IBIAS", "switch gates at 4/9 and 5/9 VDD"])
    arrow(ax, (0.3, 10.4), (2.4, 10.4), "IBIAS 1 uA")
    ax.plot([7.0, 12.8], [10.4, 10.4], color="#303030", linewidth=1.0)
    ax.text(9.9, 10.55, "NB PB VSWN VSWP PFOLD PCAS NCAS NFOLD NOA", ha="center", fontsize=7.5)
    for x in (4.3, 9.3, 12.8):
        arrow(ax, (x, 10.4 if x > 7 else 9.4), (x, 8.0))
    ax.plot([4.3, 4.3], [9.4, 9.4], color="#303030")

    # one channel
    box(ax, 2.6, 3.6, 4.2, 4.4, "qr_input", ["N and P pairs, weak inversion", "steering switches MSN, MSP",
                                             "three steering mirrors", "CM compensation, 4-bit trim"])
    box(ax, 8.0, 4.6, 2.6, 3.4, "qr_fold", ["folded cascode", "current outputs"])
    box(ax, 11.6, 3.6, 4.0, 4.4, "qr_tia", [], colour=LEVEL)
    box(ax, 11.9, 6.05, 3.4, 1.25, "qr_opamp P", ["two-stage Miller, class AB"], size=8.5)
    box(ax, 11.9, 4.65, 3.4, 1.25, "qr_opamp N", ["two-stage Miller, class AB"], size=8.5)
    box(ax, 12.6, 3.75, 2.0, 0.75, "qr_rf", [], size=8)
    box(ax, 7.3, 3.15, 3.6, 1.2, "qr_step", ["6-bit offset-step DAC"], size=8.5)

    arrow(ax, (0.3, 6.8), (2.6, 6.8), "INPc")
    arrow(ax, (0.3, 5.0), (2.6, 5.0), "INNc")
    arrow(ax, (6.8, 6.9), (8.0, 6.9), "FTP FTN")
    arrow(ax, (6.8, 5.3), (8.0, 5.3), "FBP FBN")
    arrow(ax, (6.8, 3.75), (7.3, 3.75), "RN", above=True)
    arrow(ax, (9.1, 4.35), (9.1, 4.6))
    arrow(ax, (10.6, 6.6), (11.9, 6.6), "OUTP")
    arrow(ax, (10.6, 5.2), (11.9, 5.2), "OUTN")
    arrow(ax, (15.6, 6.6), (17.8, 6.6), "VOUTPc")
    arrow(ax, (15.6, 5.2), (17.8, 5.2), "VOUTNc")
    arrow(ax, (17.8, 9.0), (13.6, 8.0), "VREF (VDD/2)")

    # trim register, outside the macro
    box(ax, 2.4, 0.2, 7.6, 1.5, "quarail_trim_reg (separate digital block)", ["clk rst_n csb sdi -> sdo;  reset codes 8 and 32"],
        colour=DIGITAL)
    arrow(ax, (4.7, 1.7), (4.7, 3.6), "Tc3..Tc0", above=True, dx=0.7)
    arrow(ax, (8.6, 1.7), (8.6, 3.15), "Sc5..Sc0", above=True, dx=0.7)

    fig.tight_layout()
    fig.savefig(path, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1])
