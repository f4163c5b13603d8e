Design failures
===============

Each entry is a design that did not work on the way, with its cause and the fix that
replaced it.
