# Two layout builds at once

With two planted faults that both rebuild the layout, signoff's fault check
ran `make gds` in two copies at once, and one stopped in the kit's PCell
library with "No such file or directory: '/tmp/via_stack_code_pre.py'".

## Cause

The kit's PCell library preprocesses some of its modules into files with fixed
names in the temp folder, imports them and removes them. Two processes that
load the library at the same time remove each other's files.

## Fix

layout/common.py points Python's temp folder at a folder of its own for each
run before it loads the library, and removes it at exit. Two builds at once
now both finish, and their GDS files differ only in the time stamps.
