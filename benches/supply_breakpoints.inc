* JOLCIF supply bench breakpoints

* Breakpoints every 2 ns from 2 to 26 ns after each CLK edge, and the same
* after the first falling edge. The supply decks include this copy in place
* of benches/breakpoints.inc, so a change of the modulator's breakpoints
* leaves the supply bench as its record and step checks found it. Neither
* source drives anything but its own resistor.
vbreak breakpoints 0 pwl(0 0 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1
+ 20n 0 22n 1 24n 0 26n 1 252n 0 254n 1 256n 0 258n 1 260n 0 262n 1 264n 0
+ 266n 1 268n 0 270n 1 272n 0 274n 1 276n 0 500n 0) r=0 td={tclk}
rbreak breakpoints 0 1meg
vbreakstart breakstart 0 pwl(0 0 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1
+ 20n 0 22n 1 24n 0 26n 1) td={tclk/2}
rbreakstart breakstart 0 1meg
