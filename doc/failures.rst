Design failures
===============

Each note gives what failed, its cause and its fix, in the order the failures were met.

