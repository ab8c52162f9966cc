first_code: no code within 2 LSB before the end
Vdd vdd 0 1.8
Vvalid valid 0 pwl(0 0 50u 0 50.01u 1.8 52u 1.8 52.01u 0 100u 0 100.01u 1.8 102u 1.8 102.01u 0)
Vcode0 code0 0 pwl(0 0)
Vcode1 code1 0 pwl(0 0)
Vcode2 code2 0 pwl(0 0 49u 0 49.01u 1.8 99u 1.8 99.01u 0)
Vcode3 code3 0 pwl(0 0)
Vcode4 code4 0 pwl(0 0)
Vcode5 code5 0 pwl(0 0 49u 0 49.01u 1.8 99u 1.8 99.01u 0)
Vcode6 code6 0 pwl(0 0 49u 0 49.01u 1.8 99u 1.8 99.01u 0)
Vcode7 code7 0 pwl(0 0)
.tran 0.1u 150u
.control
let t_start = 20u
let t_stop = 150u
let ideal_code = 170
.endc
.include benches/first_code.inc
.end
