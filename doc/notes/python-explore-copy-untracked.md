# Sweep copies without the new module

## Failure

The first `make explore` after the noise budget moved to terminal nets gave no noise figures for any
variant but the first. Every noise run ended with "unparsed figure: the post of bench noise exited
with 1: ImportError: cannot import name 'netlist'".

## Cause

guestband/explore.py copied the project with `git ls-files`, which lists tracked files only. The new
guestband/netlist.py was not committed yet, so the copies had a post.py that imported a module they
did not hold.

## Fix

The copy takes `git ls-files --cached --others --exclude-standard`, the tracked files and the
untracked ones that git does not ignore, so a copy holds the work tree as it is. The sweep's parser
treated the post error as an unparsed figure and failed the variant, as it should.
