transfer 1: five conversions whose residues reach either end of the range at some bit
.param input0=1 input1=3 input2=255 input3=257 input4=341
.include benches/transfer_body.inc
.end
