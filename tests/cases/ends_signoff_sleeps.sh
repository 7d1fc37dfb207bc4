#!/bin/sh
# Stand-in for signoff whose extraction runs until it is ended
echo "ends_signoff_sleeps: waiting ($*)"
sleep 300
exit 3
