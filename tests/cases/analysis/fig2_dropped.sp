fig2 loop AC
vin drive 0 dc 0 ac 1
es in drive ns 0 1
rns ns 0 50
c2 in x 8e-14
vf vo vfc 0
c1 vfc x 5.5e-14
cx x 0 3.5e-14
gx 0 x nx 0 0.0001
rnx nx 0 10000
l1 x m
vl m m2 0
vs3 m2 m3 0
rl m3 e 84
ea e p na 0 1
rna na 0 10
gp 0 p np 0 0.07
rnp np 0 14.2857142857
rd p s 37 noisy=0
vs s 0 0
h1 nh 0 vs 316
ep a 0 nh 0 1
eo vo1 a no 0 1
rno no 0 14450
vo1s vo vo1 0
.temp 27
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin 11 2000000000 3000000000
let loop = i(vl)
let out = v(vo)
wrdata loop.txt loop
wrdata out.txt out
.endc
.end

