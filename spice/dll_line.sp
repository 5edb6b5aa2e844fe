* eight-stage delay line with stage 0, its fine banks, code drivers and the tap 8 load stage
.subckt dll_line refp refn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vbn vreg f0 f1 f2 f3 f4 f5 vdd vss

* fine code drivers, one pair a bit for all ten banks
xfb0 vss vdd f0 fb0 INVx1_ASAP7_75t_L
xfd0 vss vdd fb0 fd0 INVx2_ASAP7_75t_L
xfb1 vss vdd f1 fb1 INVx1_ASAP7_75t_L
xfd1 vss vdd fb1 fd1 INVx2_ASAP7_75t_L
xfb2 vss vdd f2 fb2 INVx1_ASAP7_75t_L
xfd2 vss vdd fb2 fd2 INVx2_ASAP7_75t_L
xfb3 vss vdd f3 fb3 INVx1_ASAP7_75t_L
xfd3 vss vdd fb3 fd3 INVx2_ASAP7_75t_L
xfb4 vss vdd f4 fb4 INVx1_ASAP7_75t_L
xfd4 vss vdd fb4 fd4 INVx2_ASAP7_75t_L
xfb5 vss vdd f5 fb5 INVx1_ASAP7_75t_L
xfd5 vss vdd fb5 fd5 INVx2_ASAP7_75t_L

Cw_fb0 fb0 vss {cwire}
Cw_fd0 fd0 vss {cwire}
Cw_fb1 fb1 vss {cwire}
Cw_fd1 fd1 vss {cwire}
Cw_fb2 fb2 vss {cwire}
Cw_fd2 fd2 vss {cwire}
Cw_fb3 fb3 vss {cwire}
Cw_fd3 fd3 vss {cwire}
Cw_fb4 fb4 vss {cwire}
Cw_fd4 fd4 vss {cwire}
Cw_fb5 fb5 vss {cwire}
Cw_fd5 fd5 vss {cwire}

* Stage 0 turns the clock input's full-swing edges into vreg-swing DCVSL edges, so stage 1 sees
* the same input as stages 2 to 8. Tap 0 has no lane, so a spine buffer input stands in for one.
xs0 refp refn t0p t0n vbn vreg vss dll_stage
xf0 t0p t0n fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xspine0 t0p t0n spine0p spine0n vdd vss dll_spinebuf

* Stages and banks. The bank's one-fin LSB sits on outp, so odd stages take their bank with
* outp and outn swapped: the LSB then loads tap 8's rising and falling edges alike.
xs1 t0p t0n t1p t1n vbn vreg vss dll_stage
xf1 t1n t1p fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xs2 t1p t1n t2p t2n vbn vreg vss dll_stage
xf2 t2p t2n fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xs3 t2p t2n t3p t3n vbn vreg vss dll_stage
xf3 t3n t3p fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xs4 t3p t3n t4p t4n vbn vreg vss dll_stage
xf4 t4p t4n fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xs5 t4p t4n t5p t5n vbn vreg vss dll_stage
xf5 t5n t5p fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xs6 t5p t5n t6p t6n vbn vreg vss dll_stage
xf6 t6p t6n fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xs7 t6p t6n t7p t7n vbn vreg vss dll_stage
xf7 t7n t7p fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xs8 t7p t7n t8p t8n vbn vreg vss dll_stage
xf8 t8p t8n fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine

* Stage 9 is a live stage, so tap 8 sees the same input as every other tap. Its outputs
* carry a tap's load, with a grounded input pair standing in for a tenth stage.
xs9 t8p t8n t9p t9n vbn vreg vss dll_stage
xf9 t9n t9p fd0 fd1 fd2 fd3 fd4 fd5 vss dll_fine
xd9p t9p vdd vss dll_tapload
xd9n t9n vdd vss dll_tapload
xspine9 t9p t9n spine9p spine9n vdd vss dll_spinebuf
xend9 t9p t9n vss vss vss vss vss dll_stage

Cw_t0p t0p vss {cwire}
Cw_t0n t0n vss {cwire}
Cw_spine0p spine0p vss {cwire}
Cw_spine0n spine0n vss {cwire}
Cw_t9p t9p vss {cwire}
Cw_t9n t9n vss {cwire}
Cw_spine9p spine9p vss {cwire}
Cw_spine9n spine9n vss {cwire}
.ends dll_line
