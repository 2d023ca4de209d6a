* enable sequence of the compared runs, on node step of the kit inverter
* en high from 20 ns for 1.25 us, long enough for the 1 us settled stretch of
* the wake-up measure, then low for 20 ns, high for 500 ns, low for 100 ns
* and high for 500 ns. the inverter input is high while en is low
vstep step 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 1270n 0 1270.2n {vdd}
+ 1290n {vdd} 1290.2n 0 1790n 0 1790.2n {vdd} 1890n {vdd} 1890.2n 0)
