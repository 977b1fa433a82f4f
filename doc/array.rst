.. ----------------------------------------------------------------------
.. array.rst   Latch array description, not built yet
.. ----------------------------------------------------------------------

=================
Ogbal latch array
=================

The array abuts word rows of storage bits and read buffers between tap
columns, as the architecture document, section 5, describes. No part of it
is built yet. Its rows on the pending list start with ``todo:array:``. This
description carries the rules that later review cases added to the write
sequence, so that the array, the storage bit and their testbenches are built
to them.

1. Word lines and bit lines
===========================

The lines of one word and of one bit column are listed below. Each cell
that uses SEL, RACK or RSEL draws a Metal2 run of its own on the line's
track, which is its pin, and the word line runs over these runs and bridges
the 0.22 gaps between them at the cell edges.

.. list-table::
   :header-rows: 1

   * - Line
     - Layer and track
     - Driven by
   * - SEL
     - Metal2, y = 0.84
     - word-line driver
   * - SEL echo
     - Metal2, y = 0.42
     - far end of SEL
   * - RACK
     - Metal2, y = 2.52
     - word-line driver
   * - RSEL
     - Metal2, y = 2.94
     - word-line driver
   * - WD_T, WD_F
     - Metal3, one pair per bit column
     - writer
   * - WD_T echo, WD_F echo
     - Metal3, far end of each write bit line
     - far end of WD_T and WD_F
   * - RESET
     - port of the array
     - the block

2. Write sequence
=================

A write of word w starts with every WD line null and every echo of it null.
RACK of w falls until the word reports empty, SEL and RACK of w rise, the
writer drives valid data and waits for the word to report full. It then
returns the data to null and waits until the echo of every WD_T and WD_F
line is null. Only then is SEL lowered, and the writer waits for the SEL
echo to fall before the next write.

A slow bit line must never be captured by the next word. Note that the wait
on the WD echoes is what makes this hold (design review case D2): without
it, a word can report empty while WD_T is still high at its end of the line
and store both rails high.

3. Reset
========

Before the first write, RESET holds WD, SEL and RACK of every word low. It
must be held for at least the time that a storage bit takes to clear both
rails at the ss corner (1.08 V, 125 C), which the handshake testbench
measures. Every latch that is used in a pipeline or a ring has a
reset input of its own. Without the reset, a storage bit that powers up with
SEL low and RACK high holds both rails high, with LACK low, until it is
cleared, and a word can power up with a completion node that reads empty
while its bits still hold, so that its first write stores both rails high
(design review case D1).

4. Read sequence
================

A read raises RSEL of w, waits for valid data at the column outputs, and
lowers RSEL until the outputs return to null.
