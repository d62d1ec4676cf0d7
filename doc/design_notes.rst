Design notes
============

Each entry is a failure met while the circuits were designed, with its cause and the fix.

