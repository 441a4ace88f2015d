Design failures
===============

Each entry is a failure met while the first closed loop was built, with its cause and the fix that was kept.
Figures come from schematic simulations unless the entry says otherwise.

