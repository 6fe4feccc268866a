"""Writes the trim test tables in this folder from synthetic.py (run from the project root:
python3 tests/cases/make_cases.py). Each table is code, vicm, voutp, voutn in volts, one reading a line.

part_best5.txt       a part whose ideal code is 5.3: the least shift is at code 5
part_missing.txt     the same with the reading of code 5 at VICM = 0.6 V left out
part_garbled.txt     the same with a zero of that reading's VOUTP typed as the letter O
"""

import os

import synthetic

HERE = os.path.dirname(os.path.abspath(__file__))


def lines(g):
    out = ["# code vicm voutp voutn (V); synthetic part, ideal code 5.3"]
    for code in range(16):
        for v, p, n in synthetic.sweep(code, g):
            out.append(f"{code} {v:.4f} {p:.6f} {n:.6f}")
    return out


def main():
    base = lines(synthetic.gain_for_optimum(5.3))
    target = next(i for i, t in enumerate(base) if t.startswith("5 0.6000 "))
    missing = base[:target] + base[target + 1:]
    garbled = list(base)
    code, v, p, n = garbled[target].split()
    garbled[target] = " ".join([code, v, p.replace("0", "O", 2).replace("O", "0", 1), n])
    for name, text in (("part_best5.txt", base), ("part_missing.txt", missing), ("part_garbled.txt", garbled)):
        with open(os.path.join(HERE, name), "w", encoding="utf-8") as f:
            f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
