# ----------------------------------------------------------------------
# own_session.py    run a command as the leader of its own session
# ----------------------------------------------------------------------
# A test sends a signal to the command's process group as a terminal
# would, so the command must lead a group of its own. SIGINT is set back
# to its default, since a shell hands an ignored SIGINT to its
# background commands and a shell started with SIGINT ignored cannot
# trap it.
import os
import signal
import sys

signal.signal(signal.SIGINT, signal.SIG_DFL)
os.setsid()
os.execvp(sys.argv[1], sys.argv[1:])
