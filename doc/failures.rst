Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix. Figures name
the bench and corner that showed them, and all come from schematic simulations.

