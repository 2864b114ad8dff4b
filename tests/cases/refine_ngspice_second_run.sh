# Stand-in ngspice for the two-at-once case of tests/test_bad_inputs.py: the first run of trial 0 starts
# $SECOND_COMMAND while this run still holds its study, and keeps its output in $SECOND_RESULT.out and .err and its
# exit status in $SECOND_RESULT. Every run then holds every row as in refine_ngspice_figures.sh.
case $PWD in
    */trial-0000/*)
        if mkdir "$SECOND_RESULT.started" 2>/dev/null; then
            $SECOND_COMMAND >"$SECOND_RESULT.out" 2>"$SECOND_RESULT.err"
            echo $? >"$SECOND_RESULT"
        fi
        ;;
esac
exec sh "$(dirname "$0")/refine_ngspice_figures.sh"
