.. Timed runs of .ci/run, each on a clean clone with an empty HOME. The runs of 80a47aa and 4910eeb ran side by side on a third machine, every other one alone.

=======  ==============================================================  ===========  =========
Commit   Change against the run above                                    Wall         CPU (min)
=======  ==============================================================  ===========  =========
1c7aaef  earlier build machine                                           12 min 9 s   80
3654d91  this build machine, the design of sections 5 to 14              21 min 31 s  144
c6088aa  documents only                                                  21 min 39 s  144
cfe4502  configurations side by side, hot fast start-up row first        22 min 3 s   155
43cb119  retuned band, larger bias core, gate fixture on its own VG      22 min 15 s  152
e64043d  documents, comments and the band search's runner                22 min 10 s  151
94808ff  edge testbenches, driver mirror in wide fingers, split startup  14 min 55 s  94
8af0611  documents, comments and the edge plot's script                  13 min 14 s  81
03a2d97  edge figures through post.py, documents                         11 min 27 s  71
80a47aa  documents; third machine, side by side with the run below       15 min 4 s   56
4910eeb  row psat_band, diffusion core resistor, idle, input coil        15 min 8 s   57
4bf59a4  documents and comments; alone on the third machine              7 min 1 s    42
=======  ==============================================================  ===========  =========
