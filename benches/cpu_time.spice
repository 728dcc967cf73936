* CPU TIME
* ngspice's own user and system time in clock ticks, printed as "cpu_ticks USER:SYSTEM" for doc/cpu_table.py. The
* pipeline walks from its first process to the shell and on to ngspice, since ngspice takes $ and commas itself.
.control
shell cat /proc/self/stat | tr [:blank:] : | cut -d: -f4 | xargs -I P cat /proc/P/stat | tr [:blank:] : | cut -d: -f4 | xargs -I Q cat /proc/Q/stat | tr [:blank:] : | cut -d: -f14-15 | xargs echo cpu_ticks
.endc
