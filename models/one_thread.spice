* One thread a run
* ngspice's OpenMP build evaluates devices on two threads unless told otherwise. CI runs a job a
* core, so the second thread only adds CPU time (61 against 41 s of user time for one `ready` run at tt).
.control
set num_threads=1
.endc
