# The mismatch bench at ff: "Unknown model type bsimcmg_va"

**Symptom.** In a sign-off run on a clean clone (CI b4fef34) the mismatch bench stopped
at ff: bank0's ngspice said "Unknown model type bsimcmg_va - ignored", then "Unable to
find definition of model nmos_lvt" on the first device line.  The same bench at tt and
ss in that run, and at every corner in the run before (CI 9380d89), ran.

**Cause.** The bench starts its two ngspice sessions in one run folder, and each wrote
the folder's `.spiceinit` (one thread and the `osdi` line that loads the kit's
BSIM-CMG model) just before it started: the second write truncated the file while the
first ngspice was reading it, so that session loaded no model.  Whether it happens
depends on the machine's timing.

**Fix.** scripts/unmurk/ngspice.py writes `.spiceinit` under another name and renames
it into place, and leaves it alone when it already holds the same text, so that no
ngspice ever reads a half-written file (tests/test_ngspice_log.py).

**Again, from one process.** In the CI run of e2e3ec6 the mismatch bench stopped at ff:
"No such file or directory: '.../.spiceinit.26684.tmp' -> '.../.spiceinit'". Its two
ngspice sessions are started from two threads of one process, and both wrote the same
temporary name (the process id): the first rename took the file, the second found none.
**Fix.** Each call writes a temporary file of its own (tempfile.mkstemp in the folder) and
renames it into place; a test starts eight threads at once, twenty times, and fails on the
old name.
