# bias_start bench: run time

The bias_start deck starts the bias with its receivers from all nodes at zero and releases pd at 20 ns. It ran 300 ns at steps of up to 10 ps, set by the step of its tran line. On cd2aaf9 at tt it took 43 seconds of wall time on one thread, with the yardstick at 17.8 s before the deck benches and 18.2 s after them, about 0.9 minutes on the slower machine.

The run now ends at 240 ns, 220 ns after the release, so a current that never settles still reads above the 200 ns limit, and its steps are at most 20 ps. The deck at tt on 066a4de gave settle_ns 23.52 against 23.40 (at most 200), in 22 seconds, and in 17.8 seconds in a second run with the yardstick at 19.7 s before the deck benches and 20.0 s after them, about 0.3 minutes on the slower machine. Its last unit current read 5.079 µA against 5.172 µA at 300 ns, with the running value at 5.146 µA, so the current still wanders within its 2% band after the settle. That figure is not a row. The same deck ran through at ff_cold and ss_hot, with settle_ns 11.98 and 36.88 against 12.7 and 36.9 in the README's Results table.

At steps of up to 100 ps the run stopped at the release with "timestep too small" on the start-up node xbias.su, the node that also stopped the settling run at ff_cold (note "Settling run: stopped by the trapezoidal rule at larger steps").
