Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix.
