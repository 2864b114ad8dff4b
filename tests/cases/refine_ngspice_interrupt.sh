# Stand-in ngspice for the Ctrl-C cases of tests/test_bad_inputs.py: a run of trial 0 sends SIGINT to its whole
# process group, as Ctrl-C on a terminal does, and stops there. Every other run holds every row as in
# refine_ngspice_figures.sh.
case $PWD in
    */trial-0000/*)
        kill -INT 0
        exit 1
        ;;
esac
exec sh "$(dirname "$0")/refine_ngspice_figures.sh"
