# cp_int: park node shared with the replica

Tying the park node to the replica node (which the replica loop holds at vi) looked cheaper than a follower, but any up or down pulse longer than the overlap unbalances that node. With up held on, cp_current read 143 uA, because the loop raised the source to balance the main sink that was still parked on the replica node. The park node now has its own follower and the replica node carries only the replica branch.
