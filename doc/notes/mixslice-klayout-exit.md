# Exit status of the layout script

`klayout -zz -r` returns 0 when a Python script ends with `sys.exit("message")`, so a layout script that stops on an error looks successful to make and to a fault's build. The script printed its error and `make core` went on to sign off the GDS that was already there.

`layout/mixslice.py` and `layout/mixslice_png.py` now print the message and call `sys.exit(1)`, which KLayout passes on as exit status 1. An uncaught exception also gives status 1.
