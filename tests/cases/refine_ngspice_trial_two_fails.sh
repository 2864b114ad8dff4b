# Deliberate test fault for tests/test_refine.py: ngspice runs as usual, except in the run folders of trial 2,
# where this stand-in stops with an error, as a crashed run would.
case "$(pwd -P)" in
  */trial-0002/*)
    echo "Error: deliberate test fault in trial 2"
    exit 1;;
esac
exec ngspice "$@"
