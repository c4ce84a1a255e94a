# behavioural divider of the split loop and the word replay of its transistor cycles

ALL += build/benches/vl/loop_split.so build/benches/vl/loop_replay.so
