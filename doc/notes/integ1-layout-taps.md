The first integ1 layout was clean in the kit's KLayout deck but failed Magic's full rules with 132 latch-up markers (LU.2 and LU.3), because tap columns between device groups left parts of the 20 to 25 um wide fingers more than 15 um from a tap. Every MOS now carries a tap strip along its channel side, and devices wider than 12 um a second one beyond the gate rails. The same check then reported no violation.
