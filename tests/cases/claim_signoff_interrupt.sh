# Stand-in signoff for the Ctrl-C case of tests/test_bad_inputs.py: it sends SIGINT to its whole process group, as
# Ctrl-C on a terminal does, and stops without its closing line.
kill -INT 0
exit 1
