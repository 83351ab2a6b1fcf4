behavioral three-pole loop broken between driver and load, double injection
.option reltol=1e-4 method=gear

* inverting gain of 1000 with poles at 1 kHz and 1 MHz
e1 n1 0 loop 0 -1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
e3 n5 0 n4 0 1

* driver output resistance and load, a third pole near 3.2 MHz
ro n5 driver 10k
ri loop 0 10k
ci loop 0 10p

* break: loop side on the plus terminal, shunt current into the driver side
vbreak loop driver dc 0 ac 0
ibreak 0 driver dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
alter vbreak ac = 1
ac dec 20 10 100meg
wrdata v_fb.txt v(driver) v(loop)
alter vbreak ac = 0
alter ibreak ac = 1
ac dec 20 10 100meg
wrdata i_fb.txt vbreak#branch
.endc
.end
