# Design notes

Each entry is a failure met while designing, with its cause and the fix now in the design.

## Logic and co-simulation

**Co-simulation library named after nothing.** ngspice's vlnggen names the library after the first argument that ends in `.v`. With only `.sv` sources it wrote a hidden `.so` and still exited with status 0. The Makefile now links the wrapper in as `sar_cosim.v`, removes the old library first and checks that the new one exists.

**Comparisons read as redirection.** In an ngspice control block, `>` in a `let` line is taken as output redirection. It wrote stray files into the run folder and voided a pulse count. Control blocks use `gt` and `lt`.

**Interpolated code value.** `meas find` on the bench's code readout returned 253 + 2.8e-14, so an exact comparison counted an error. Codes are compared within half a code.
