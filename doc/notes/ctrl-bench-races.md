# Races between the bench monitor and its waits

The first loop bench run failed every lock case with negative lock times. The wait tasks poll the DUT outputs and return as soon as locked rises, but the lclk monitor sees the new state only at the next edge, because it reads values ahead of each edge's nonblocking update. The lock time now comes from a posedge of locked, and the wait tasks let two lclk edges pass before the checks. The same run also showed every dither range as n..-1, because comparing an int with a 5-bit code is unsigned in SystemVerilog, so the codes are cast to int first.
