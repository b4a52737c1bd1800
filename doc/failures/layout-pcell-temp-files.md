# Two layout builds at once break the kit's PCells

## What failed

Two copies of the project ran `make layout` at the same time, and one stopped in layout/devices.py: the kit's PCell library raised FileNotFoundError on /tmp/bondpad_code_pre.py while drawing an rppd.

## Cause

On loading, sg13g2_pycell_lib preprocesses some of its modules into fixed file names in the temporary folder (tempfile.gettempdir()), imports them and deletes them. A second build loading at the same moment deleted the first one's file. signoff's fault runs also build the layout in a copy of the project, so the same could happen beside any other build.

## Fix

layout/geometry.py runs each PCell process with TMPDIR set to the build's own build/layout/devices/tmp, so each build's files stay its own.
