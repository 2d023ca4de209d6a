* enable sequence of the compared runs, on node step of the kit inverter, which is high while en is low.
* en is high from 5 ns, then low for 20, 100 and 10 ns with 150 ns high after each. a wake-up settles
* within 75 ns and a re-wake within 120 ns, which leaves the 30 ns of settled level that model/fit.py
* asks for at the end of each on period
vstep step 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 155n 0 155.2n {vdd}
+ 175n {vdd} 175.2n 0 325n 0 325.2n {vdd} 425n {vdd} 425.2n 0
+ 575n 0 575.2n {vdd} 585n {vdd} 585.2n 0)
