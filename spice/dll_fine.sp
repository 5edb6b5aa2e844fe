* fine delay bank of switched MOS capacitors
.subckt dll_fine outp outn f0 f1 f2 f3 f4 f5 vss
Nc0 f0 outp f0 f0 pmos_lvt l=20n nfin=1 ; LSB on one side only, half a fin per output is below the kit's smallest device, so odd stages of the line swap the bank's outputs
Nc1p f1 outp f1 f1 pmos_lvt l=20n nfin=1 ; weight 2 split over both outputs
Nc1n f1 outn f1 f1 pmos_lvt l=20n nfin=1 ; weight 2
Nc2p f2 outp f2 f2 pmos_lvt l=20n nfin=2 ; weight 4
Nc2n f2 outn f2 f2 pmos_lvt l=20n nfin=2 ; weight 4
Nc3p f3 outp f3 f3 pmos_lvt l=20n nfin=4 ; weight 8
Nc3n f3 outn f3 f3 pmos_lvt l=20n nfin=4 ; weight 8
Nc4p f4 outp f4 f4 pmos_lvt l=20n nfin=8 ; weight 16
Nc4n f4 outn f4 f4 pmos_lvt l=20n nfin=8 ; weight 16
Nc5p f5 outp f5 f5 pmos_lvt l=20n nfin=16 ; weight 32
Nc5n f5 outn f5 f5 pmos_lvt l=20n nfin=16 ; weight 32
.ends dll_fine
