#!/bin/sh
# Stand-in for signoff whose extraction fails at once
echo "ends_signoff_fails: no extraction in this test ($*)"
exit 3
