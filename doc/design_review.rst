Second review of the plan: cases
================================

Cases found by reading the plan and the specification after the first review. Each is stated briefly, with
the run that answers it and its state. Runs name their command, corner and netlist.

Case 1: CMRR at 0.3 V and VDD - 0.3 V when hot
----------------------------------------------

If the switch gates VSWN and VSWP followed a replica's Vgs, they would fall by some 50 mV from 0 to 70 C, and with
nUT rising from ~31 to ~38 mV the inactive pair's share at the CMRR test points would grow from ~0.2 % to several
per cent, so CMRR would fall well below 60 dB at 70 C while the slow corner, judged at 0 C only, would pass.

- Design: VSWN and VSWP are fixed fractions of the supply (4/9 and 5/9 VDD, from a stack of nine identical PMOS
  diodes in qr_bias), so the hand-overs do not move with temperature; only their width (nUT) grows.
- Run (sizing fixture, schematic qr_input and qr_fold, ss models, 1.14 V, VSWN/VSWP at 4/9 and 5/9 VDD):
  inactive pair's share at VICM = 0.3 V: 0.09 % at 0 C, 0.33 % at 70 C; at VDD - 0.3 V: 0.05 % at 0 C,
  0.21 % at 70 C (against ~2.6 % for a Vgs-following switch gate as the case estimates).
- Check kept: at the slow corner the trim bench measures CMRR at 0 C and at 70 C (same supply and mismatch draw)
  and prints the worse as cmrr_db, so the locked cmrr row holds over the whole temperature range.
- State: fixed in the circuit; the CMRR figure itself is measured by the trim bench at the slow corner.

Case 2: reading back the trim codes must not overwrite them
-----------------------------------------------------------

A serial register with clk, csb, sdi and sdo but no defined frame can be read in a way that shifts zeros into
both codes (a read with sdi low for a whole frame, then csb rising, loads 0 and 0: 16 codes of 2 %, some 130 to
180 mV of common-mode shift). A bench that writes, reads back and compares sdo would still pass.

- Rule for the trim register (not built yet; written into its description in doc/design.md): a frame has a
  read/write bit first, then a channel bit, then the 4-bit code MSB first; 6 bits exactly. sdi is sampled on the
  rising edge of clk, sdo changes on the falling edge. The codes update only when csb rises after a complete write
  frame of exactly 6 bits; a read frame or a frame of any other length changes nothing.
- Check owed: the logic bench checks that trim0 and trim1 are unchanged after a read and after an aborted frame.
- State: not built yet; on signoff/pending as quarail_trim_reg.
