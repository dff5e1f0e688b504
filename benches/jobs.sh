# Stops this shell's background jobs and every process under them when the shell exits, so that a bench which
# ends on a failure leaves no simulator running. Sourced by the benches that run decks side by side.

stop_tree() {
    local child
    kill -STOP "$1" 2>/dev/null || return 0   # held, so it starts nothing new while its children go
    for child in $(ps -o pid= --ppid "$1"); do stop_tree "$child"; done
    kill -TERM "$1" 2>/dev/null || true
    kill -CONT "$1" 2>/dev/null || true
}

stop_jobs() {
    local job
    for job in $(jobs -p); do stop_tree "$job"; done
}

trap stop_jobs EXIT
