transfer 2: five conversions whose residues reach either end of the range at some bit
.param input0=383 input1=385 input2=447 input3=479 input4=495
.include benches/transfer_body.inc
.end
