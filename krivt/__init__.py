"""KRIVT read-data receiver: channel, benches and measurements."""
