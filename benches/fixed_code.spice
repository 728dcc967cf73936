* The trim logic held at its reset code, 10000, through the same standard cells. Only the benches that need the
* search acting co-simulate it, because a rejected analog step after a digital event stops ngspice with a time
* reversal in Icarus's shim.
.include trim_forced.spice
Vforced0 forced0 0 0
Vforced1 forced1 0 0
Vforced2 forced2 0 0
Vforced3 forced3 0 0
Vforced4 forced4 vdd 0
