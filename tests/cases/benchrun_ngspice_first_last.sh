# The first run of the order waits until the last has finished, for at most 200 polls.
if [ "$(basename "$PWD")" = "ac-tt-dcm-0.1" ]; then
  for poll in $(seq 200); do
    [ -f ../settle-ss_cold-dcm0.1/finished ] && break
    sleep 0.05
  done
fi
sh "$(dirname "$0")/benchrun_ngspice_figures.sh"
date +%s%N > finished
exit 0
