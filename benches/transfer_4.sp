transfer 4: five conversions whose bit-0 or bit-1 decision lies within 6 nA of zero
* bit 1 at -2.8, +2.8, -2.8 and +2.8 nA, after bit 0 decided 0, 0, 1 and 1, and bit 0 at -3 nA
.param input0=127.3 input1=128.7 input2=383.3 input3=384.7 input4=254.5
.include benches/transfer_body.inc
.end
