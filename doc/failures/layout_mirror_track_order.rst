Tracks of the two halves out of step
====================================

The first mirrored drawing gave an HD2 of -99.9 dB at tt and -98.3 dB at
ff_hot on the extracted OTA (``signoff sim signoff/gigquad.toml thd
--corner NAME --samples 0``), and signoff's extraction (``signoff extract
signoff/ota.toml ota``) still held 211.7 fF on
fold_n against 196.7 fF on fold_p and 133.9 fF on sink_n against 126.2 fF
on sink_p. A unit that straddles the axis, such as the one-finger diode
core.M23, has its drain left of the axis and its source right of it. Its
drain's net thus took a track on the left only, and every track of the
left half from there outward lay one track further from the row than its
twin on the right, beside other neighbours.

Shared nets on the unit that straddles the axis now cross the axis on a
track of their own, which is held as far out on both sides. The tracks of
the two halves are assigned next, in the same order on both sides, and the
shared nets that meet only one side last. The twin nets then differ by at
most 4 fF, on OUTN and OUTP, whose wiring neighbours a shared bias net on
one side only, and HD2 fell to -116.3 dB at tt.
