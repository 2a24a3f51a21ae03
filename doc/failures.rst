Design failures
===============

Each entry gives the failure as it was met, its cause and the fix.
