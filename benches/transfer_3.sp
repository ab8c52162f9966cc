transfer 3: five conversions whose residues reach either end of the range at some bit
.param input0=503 input1=505 input2=507 input3=509 input4=511
.include benches/transfer_body.inc
.end
