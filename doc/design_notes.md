# wispflash design notes

Each entry records a design failure met while building the macro: what failed, its cause and its fix. Attempts at a limit that is still missed are recorded here too, with the run that measured them.

## Controller

**Unknown state at the start of simulation.** A bench that held rst_n at 0 from time 0 gave the asynchronous clear no falling edge, and with the reset synchroniser behind the clock gate every register stayed unknown. Silicon is not affected, because the clear is level-sensitive. The logic bench now drives rst_n from unknown to 0 at 0.2 ns, and any reset test must do the same.

**vlnggen names the library after the first `.v` file.** With the kit's clock-gate model added as `primitives.v`, the library came out as `primitives.so`, and vlnggen exits 0 even when Verilator fails. The build script renames the library and checks that it exists and that the log holds no error.
