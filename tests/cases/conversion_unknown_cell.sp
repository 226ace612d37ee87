deck that names a subcircuit no file defines
v1 a 0 dc 1
x1 a nosuchcell
.control
set num_threads=1
tran 1n 10n
.endc
.end
