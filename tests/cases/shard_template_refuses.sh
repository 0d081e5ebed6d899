#!/bin/sh
echo "template check: refused by the test's stand-in for PYTHON_EXE" >&2
exit 1
