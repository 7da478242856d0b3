* tests/cases/clkmux/train.sp: a pulse train of known widths for tests/test_clkmux_pulses.py.
* Run with ngspice 45 in a scratch directory whose .spiceinit holds `set num_threads=1`:
*   cp train.sp /tmp/clkmux_train && cd /tmp/clkmux_train && ngspice -b train.sp
* and train.txt (its `wrdata` output) copied here.
* v(a): 0 to 1.8 V, 50 ps ramps (0-100%); 50% points at 1, 4, 5.5, 6.25, 8.25 ns: high 3 ns,
* low 1.5 ns, high 0.75 ns, low 2 ns, then high to the end. v(b): a through 1 kOhm into 10 fF.
va a 0 pwl(0 0 0.975n 0 1.025n 1.8 3.975n 1.8 4.025n 0 5.475n 0 5.525n 1.8
+ 6.225n 1.8 6.275n 0 8.225n 0 8.275n 1.8 9.5n 1.8)
r1 a b 1k
c1 b 0 10f
.control
tran 40p 9.5n
wrdata train.txt v(a) v(b)
.endc
.end
