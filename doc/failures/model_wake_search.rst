Model wake search at a jump
===========================

Once the slower select edges and the dummy switches of mux4 were in, the model bench stopped at
ff_3v6_85C with "no time constant meets 771.5 ns in 20 runs"; before them it had fitted there. The slow-mode wake time is the last exit of a 1 mV band, and the
model's wake record rings once about that band as it settles. Near tau_wake_slow = 28.7 ns the
ring grows across the band's edge, so the measured wake time jumps from 759.8 to 777.8 ns while
tau moves by less than 0.1%. The transistors' 771.5 ns lies inside that jump, and the bisection
closed on it without ever coming within its 0.5% tolerance.

The search now stops where its interval has closed to 0.1% of tau, and takes the tried value
nearest the target. The bench's log still prints the wake that the model reaches beside the
transistors' (0.7498 against 0.7715 us, slow mode, at ff_3v6_85C, ``signoff sim
signoff/daymux.toml model --corner ff_3v6_85C``), so the miss of 2.8% is written down rather
than fitted away. The step agreement at that corner read 5.38% fast and 1.62% slow in the same
run.
