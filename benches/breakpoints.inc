* JOLCIF bench breakpoints

* Breakpoints every 0.1 ns up to 2 ns and every 2 ns from 2 to 26 ns after
* each CLK edge, and the same after the first falling edge. They keep the time
* step short over the clock phases, the StrongARM's decision, its reset and
* the DAC gate at each corner. Trapezoidal steps that crossed the StrongARM's
* regeneration without them flipped small decisions at slow_cold. Neither
* source drives anything but its own resistor.
vbreak breakpoints 0 pwl(0 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1
+ 0.8n 0 0.9n 1 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1 1.8n 0
+ 1.9n 1 2n 0 4n 1 6n 0 8n 1 10n 0 12n 1 14n 0 16n 1 18n 0 20n 1 22n 0 24n 1
+ 26n 0 250.1n 1 250.2n 0 250.3n 1 250.4n 0 250.5n 1 250.6n 0 250.7n 1
+ 250.8n 0 250.9n 1 251n 0 251.1n 1 251.2n 0 251.3n 1 251.4n 0 251.5n 1
+ 251.6n 0 251.7n 1 251.8n 0 251.9n 1 252n 0 254n 1 256n 0 258n 1 260n 0
+ 262n 1 264n 0 266n 1 268n 0 270n 1 272n 0 274n 1 276n 0 500n 0) r=0 td={tclk}
rbreak breakpoints 0 1meg
vbreakstart breakstart 0 pwl(0 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0
+ 0.7n 1 0.8n 0 0.9n 1 1n 0 1.1n 1 1.2n 0 1.3n 1 1.4n 0 1.5n 1 1.6n 0 1.7n 1
+ 1.8n 0 1.9n 1 2n 0 4n 1 6n 0 8n 1 10n 0 12n 1 14n 0 16n 1 18n 0 20n 1 22n 0
+ 24n 1 26n 0) td={tclk/2}
rbreakstart breakstart 0 1meg
