Common-mode margin lost to trunks outside the rows
==================================================

The drawing for the revised adaptive bias gave the common-mode loop a phase
margin of 51.4 deg at tt, 60.0 deg at ss_cold and 43.2 deg at ff_hot on the
extracted OTA, against 69.1, 74.4 and 63.6 deg on the schematic and the
row's 45 deg (``signoff sim signoff/gigquad.toml cmfb --corner
tt,ss_cold,ff_hot --samples 0``). Every net reached in more than one place
on a side had its metal3 trunk in a column outside the rows, so each of its
metal2 tracks ran from its pins to the edge of the cell, past the pins of
every other net. CMFB_CONTROL, which has pins in three channels, carried
177 fF of wiring on four tracks of 67 to 254 um, and the fold nodes 165 fF
each.

Copies of the deck that ``signoff sim signoff/gigquad.toml cmfb --corner
ff_hot --samples 0`` writes in its run folder, each with the wiring
capacitance of one group of nets taken out of the extracted OTA (to the
rails and to every other net), run in ngspice and read by the bench's post
script, gave the margin below. The margin is the worse of nodes A and B,
and node A was the worse in every copy but the last two.

=========================================== ============ ==========
Wiring taken out                            Removed (fF) PM (deg)
=========================================== ============ ==========
none                                        0            43.2
fold_n and fold_p                           329          44.2
sink_n and sink_p                           212          43.4
source_p and source_n                       307          43.7
cascode_n and cascode_p                     417          42.8
boost, boost_fold and sum                   779          44.0
the same with return, followers, resistors  1164         44.5
CMFB_CONTROL                                177          57.7
CMFB integrator                             383          41.4
CMFB sense_a and sense_b                    203          46.3
CMFB reference_a and reference_b            208          46.4
CMFB mirror                                 154          45.5
CMFB offset                                 111          46.4
CMFB trim                                   118          45.5
CMFB trim_source                            125          45.0
CMFB leak_source                            140          43.5
every CMFB net and CMFB_CONTROL             1263         62.3
every net but the rails                     3758         63.7
=========================================== ============ ==========

CMFB_CONTROL alone costs 14 deg. It is the gate node of the ten control
devices of the two folds and of their cascoded diode cmfb.M9, and its
wiring lowers the pole that the diode sets there, inside the loop. The other CMFB
nets cost 2 to 3 deg each, and the fold, sink, cascode and boost nodes at
most a degree. The integrator's wiring adds to its 2.2 pF and slows the
integral path, so taking it out lowers the margin.

With the tone at 100 kHz (the thd_100k bench, ff_hot) the extracted OTA gave
-34.7 dB against -40.0 dB on the schematic. Taking the wiring of boost,
boost_fold and sum out of a copy of its deck gave -39.4 dB, and with that
of return, the followers and the sense resistors as well -39.7 dB, so the
boost path's wiring accounts for nearly all of it: it slows the boost, whose
lag sets the third harmonic at high frequency.

Each net that is no port and has no bridge or capacitor now has its trunk
among the rows, in metal3 over the devices, at the place where its tracks
need the least length beyond its pins (see OTA layout, Floorplan). The two
halves still mirror, and the wiring of the OTA fell from 5367 to 4229 fF.
On the extracted OTA:

============================== ======== ======== ========= ========
Net or figure                  Before   After    Schematic Bench
============================== ======== ======== ========= ========
CMFB_CONTROL (fF)              177      106
fold_n, fold_p (fF)            165      74
sink_n, sink_p (fF)            106      55
cascode_n (fF)                 238      87
cascode_p (fF)                 180      69
boost (fF)                     312      220
boost_fold (fF)                309      169
sum (fF)                       226      131
CMFB phase margin, tt          51.4     60.7     69.1      cmfb
CMFB phase margin, ss_cold     60.0     68.4     74.4      cmfb
CMFB phase margin, ff_hot      43.2     52.7     63.6      cmfb
Gm pole at ff_hot (MHz)        36.2     46.8     54.6      ota
THD at 100 kHz, ff_hot (dB)    -34.7    -36.7    -40.0     thd_100k
============================== ======== ======== ========= ========

The capacitances come from ``signoff extract signoff/ota.toml ota``, which
keeps the schematic's net names, and each figure from ``signoff sim
signoff/gigquad.toml BENCH --corner NAME --samples 0``. The phase margin
now holds the row at every corner with 7.7 deg to spare at ff_hot. The
boost path still carries 520 fF, most of it in the metal2 tracks along the
boost rows, which span 139 um, so thd_100k, a stretch row, stays 3.3 dB
short at ff_hot; it gives -37.1 dB at tt and
-37.7 dB at ss_cold, against -35.2 and -36.1 dB before. Two further moves
were run at ff_hot and not kept. Moving the boost rows under the input row
and the sum mirror into the lowest PMOS row took boost to 203 fF and gave
-37.0 dB with the same 52.7 deg. A single trunk on the axis for boost took
it to 207 fF and gave -36.8 dB, with 52.0 deg.
