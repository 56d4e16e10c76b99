# THE one list of binding rows not yet met (brief: no release while it holds a row).
# Each entry: row id and why.  CI prints it; a binding row that misses and is not here fails CI.
- {row: wake_time, why: "wake sequencer and power switch not built yet (later issue)"}
- {row: liberty_access_error, why: "Liberty views not built yet (later issue)"}
- {row: liberty_setup_error, why: "Liberty views not built yet (later issue)"}
- {row: fault_replica_half, why: "replica-timed sense enable not built yet (later issue)"}
- {row: gated_leakage, why: "power switch not built yet (later issue)"}
- {row: mc_read_errors, why: "8-seed Monte Carlo of the extracted slice reads 1 word wrong at ff 125 C although gap - 3 sigma (comparator alone) is 38 mV: the kickback-dependent offset in the slice exceeds the comparator's own sigma; kick balancing of ref vs data line in progress"}
