Drawing two projects at once
============================

Once the two bias faults patched layout/bias.py, three faults of signoff/daymux.toml rebuilt the
blocks with ``make layout``, each in its own copy of the project and at the same time. In one
clean-clone run the build of fast_leg_on_fastb_model stopped at the first PCell with
"No such file or directory: '/tmp/bondpad_code_pre.py'", and the sign-off counted the fault as
not caught. A ``make rsil-shorted`` started while that run was drawing stopped the same way.

The kit's PCell library preprocesses each PCell's code into a file of fixed name in the
temporary folder, loads it and deletes it, so a second klayout loading the library at the same
moment can find the file gone. The Makefile now gives each project's klayout runs a folder of
their own (TMPDIR=build/klayout), which the library's temporary path follows. The blocks of one
project are drawn one after another, as before.
