"""Benches of sikpa and the measurements that they share; run each as python3 -m benches.NAME."""
