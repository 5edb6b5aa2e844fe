* Detectors on the taps: BBPD, FLD, activity divider and the buffer dummies
.subckt dll_detect t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n early q2 q3 q5 act vdd vss

* bang-bang detector, tap 8 against tap 0
xrefbuf t0p t0n t8p t8n bbclk dp dn vdd vss dll_refbuf
xbbpd bbclk dp dn early vdd vss dll_bbpd

* false-lock detector, clocked by tap 0
xfld t0p t0n t2p t2n t3p t3n t5p t5n q2 q3 q5 vdd vss dll_fld

* activity, tap 8 through its own buffer
xactbuf t8p t8n actclk actclkb vdd vss dll_tapbuf
xact actclk act vdd vss dll_act

* Every tap carries exactly two buffer inputs. Taps 0 and 8 have two detectors, taps 2, 3 and 5
* one, and the rest none, so a buffer with its outputs left open makes up each missing one.
xdummy1a t1p t1n dummy1ap dummy1an vdd vss dll_tapbuf
xdummy1b t1p t1n dummy1bp dummy1bn vdd vss dll_tapbuf
xdummy2 t2p t2n dummy2p dummy2n vdd vss dll_tapbuf
xdummy3 t3p t3n dummy3p dummy3n vdd vss dll_tapbuf
xdummy4a t4p t4n dummy4ap dummy4an vdd vss dll_tapbuf
xdummy4b t4p t4n dummy4bp dummy4bn vdd vss dll_tapbuf
xdummy5 t5p t5n dummy5p dummy5n vdd vss dll_tapbuf
xdummy6a t6p t6n dummy6ap dummy6an vdd vss dll_tapbuf
xdummy6b t6p t6n dummy6bp dummy6bn vdd vss dll_tapbuf
xdummy7a t7p t7n dummy7ap dummy7an vdd vss dll_tapbuf
xdummy7b t7p t7n dummy7bp dummy7bn vdd vss dll_tapbuf

* wire loads
Cw_bbclk bbclk vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_actclk actclk vss {cwire}
Cw_actclkb actclkb vss {cwire}
.ends dll_detect
