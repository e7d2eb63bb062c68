#!/bin/sh
# Stand-in for ngspice in failure tests: it answers the session's markers and
# its version query, and prints no value for any other command.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : stand-in"
    exit 0
fi
while IFS= read -r line; do
    case "$line" in
        "version -s") echo "** ngspice-45 : stand-in" ;;
        "echo "*)     echo "${line#echo }" ;;
        quit)         exit 0 ;;
    esac
done
