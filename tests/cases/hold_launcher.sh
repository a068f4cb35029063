#!/bin/sh
# Test launcher: runs the command at once, except in a run folder whose path holds $PADTAB_HOLD,
# where it first waits for the file $PADTAB_RELEASE, so that a test can stop padtab mid-run.
case "$PWD" in
*"$PADTAB_HOLD"*)
    while [ ! -e "$PADTAB_RELEASE" ]; do
        sleep 0.1
    done
    ;;
esac
exec "$@"
