Generated units placed on one another
=====================================

The first build of layout/ota.tcl (``make layout``) printed Magic's "Can't
place a cell on an exact copy of itself", and ``identify`` answered "Cell
identifier not changed", having no new instance to name. The script called
``magic::gencell`` for every unit with the box at the origin and moved each
unit to its place afterwards. Two units of one size share one generated cell,
and Magic refuses a second use of a cell at the very spot of the first, so the
second unit of every size was never placed.

Each unit now starts at its own point, two internal units right of the one
before, and is moved to its place once its row has its final position.
