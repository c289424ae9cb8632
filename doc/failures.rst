Design failures
===============

Each failure met while the design was built is kept here with its cause and fix. Attempts at a row that is still missed are numbered.

